import os
from pathlib import Path

import pytest

from ucan import widths

KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / widths.KIT_LEF


def lef(tmp_path, name, width, height=3.78):
    path = tmp_path / f"{name}.lef"
    path.write_text(f"VERSION 5.7 ;\nMACRO {name}\n  CLASS CORE ;\n  SIZE {width} BY {height} ;\nEND {name}\n\nEND LIBRARY\n")
    return path


def test_kit_sizes_by_hand():
    sizes = widths.macro_sizes(KIT_LEF)
    # nand2_1 is 1.92 um (4 sites) and o21ai_1 2.4 um (5 sites) in the kit's LEF
    assert sizes["sg13g2_nand2_1"] == (1.92, 3.78)
    assert widths.sites(sizes["sg13g2_o21ai_1"][0], "o21ai_1") == 5


def test_maj3_composition_is_thirteen_sites(tmp_path):
    [row] = widths.table([lef(tmp_path, "ucan_maj3_1", 3.84)], KIT_LEF)
    assert row["kit_sites"] == 4 + 4 + 5
    assert row["kit_area"] == pytest.approx(13 * 0.48 * 3.78)
    assert row["sites"] == 8 and row["met"]


def test_fa_and_ha_compositions_by_hand(tmp_path):
    # xor2_1 is 8 sites, a22oi_1 6, inv_1 3 and and2_1 5 in the kit's LEF
    fa, ha = widths.table([lef(tmp_path, "ucan_fa_1", 8.16), lef(tmp_path, "ucan_ha_1", 4.8)], KIT_LEF)
    assert (fa["kit_sites"], fa["sites"], fa["aim"], fa["met"]) == (8 + 8 + 6 + 3, 17, 17, True)
    assert fa["kit_area"] == pytest.approx(45.36)
    assert (ha["kit_sites"], ha["sites"], ha["aim"], ha["met"]) == (8 + 5, 10, 10, True)
    assert "2 xor2_1, 1 a22oi_1, 1 inv_1" in widths.render([fa])


def test_one_site_past_the_aim_is_a_miss(tmp_path):
    [row] = widths.table([lef(tmp_path, "ucan_maj3_1", 4.32)], KIT_LEF)
    assert row["sites"] == 9 and not row["met"]
    assert "9 (missed)" not in widths.render([row])
    assert "8 (missed)" in widths.render([row])


def test_width_off_the_site_grid_fails(tmp_path):
    with pytest.raises(widths.WidthError, match="not a whole number"):
        widths.table([lef(tmp_path, "ucan_maj3_1", 3.85)], KIT_LEF)


def test_height_other_than_a_row_fails(tmp_path):
    with pytest.raises(widths.WidthError, match="not one 3.78 um row"):
        widths.table([lef(tmp_path, "ucan_maj3_1", 3.84, 7.56)], KIT_LEF)


def test_garbled_lef_fails(tmp_path):
    path = tmp_path / "bad.lef"
    path.write_text("MACRO ucan_maj3_1\n  SIZE 3.84 BY ;\nEND ucan_maj3_1\n")
    with pytest.raises(widths.WidthError, match="no SIZE"):
        widths.table([path], KIT_LEF)


def test_missing_lef_fails(tmp_path):
    assert widths.main([str(tmp_path / "none.lef"), "--kit-lef", str(KIT_LEF)]) == 1


def test_kit_without_a_part_fails(tmp_path):
    kit = lef(tmp_path, "sg13g2_nand2_1", 1.92)
    with pytest.raises(widths.WidthError, match="no sg13g2_o21ai_1"):
        widths.table([lef(tmp_path, "ucan_maj3_1", 3.84)], kit)
