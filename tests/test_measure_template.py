import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tech" / "measure_template.py"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

EXPECTED = {
    "source": {
        "cells": ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_xor2_1"],
        "gds": KIT_GDS,
    },
    "site": {"name": "CoreSite", "width": 0.48, "height": 3.78},
    "rails": {"layer": "Metal1", "width": 0.44, "vss_y": 0.0, "vdd_y": 3.78},
    "ties": {
        "vss_activ_y": [-0.15, 0.15],
        "vdd_activ_y": [3.63, 3.93],
        "cont_size": 0.16,
        "cont_pitch": 0.48,
        "cont_first_x": 0.16,
        "vss_cont_y": [-0.08, 0.08],
        "vdd_cont_y": [3.70, 3.86],
    },
    "psd": {"tie_y": [-0.18, 0.18], "pmos_y": [1.76, 3.60], "overhang": 0.07},
    "nwell": {"y": [1.75, 4.17], "overhang": 0.24},
    "boundary": {"layer": [189, 4]},
    "pins": {"grid_x": 0.48, "grid_y": 0.42, "offset_x": 0.0, "offset_y": 0.0},
}


@pytest.fixture
def kit():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    if not (path / KIT_GDS).is_file():
        pytest.fail(f"the kit has no {KIT_GDS}")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def assert_refused(result, out, *words):
    assert result.returncode != 0
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in message
    assert not out.exists()


def kit_copy(kit, path, change):
    layout = db.Layout()
    layout.read(str(kit / KIT_GDS))
    change(layout)
    layout.write(str(path))
    return path


# KIT

def test_kit_values(kit, tmp_path):
    out = tmp_path / "row_template.toml"
    result = run("--out", out)
    assert result.returncode == 0, result.stderr
    assert tomllib.loads(out.read_text()) == EXPECTED
    for text in ("CoreSite", "3.78", "0.44", "0.16", "0.07", "0.24", "0.42"):
        assert text in result.stdout

    # Committed table must match a fresh measurement
    assert (ROOT / "tech" / "row_template.toml").read_text() == out.read_text()


# BAD INPUTS

@pytest.mark.parametrize("option", ["--gds", "--lef", "--tech-lef"])
def test_missing_file(kit, tmp_path, option):
    absent = tmp_path / "absent"
    out = tmp_path / "row_template.toml"
    assert_refused(run(option, absent, "--out", out), out, str(absent), "does not exist")


def test_garbled_gds(kit, tmp_path):
    garbled = ROOT / "tests" / "cases" / "garbled.gds"
    out = tmp_path / "row_template.toml"
    assert_refused(run("--gds", garbled, "--out", out), out, "garbled.gds", "not a readable layout")


def test_cell_missing(kit, tmp_path):
    def remove(layout):
        layout.delete_cell(layout.cell("sg13g2_xor2_1").cell_index())

    gds = kit_copy(kit, tmp_path / "no_xor2.gds", remove)
    out = tmp_path / "row_template.toml"
    assert_refused(run("--gds", gds, "--out", out), out, "no_xor2.gds", "sg13g2_xor2_1")


def test_cells_disagree(kit, tmp_path):
    def move_rail(layout):
        cell = layout.cell("sg13g2_nand2_1")
        shapes = cell.shapes(layout.find_layer(8, 0))
        rail = next(shape for shape in shapes.each() if shape.bbox().contains(db.Point(0, 0)))
        rail.transform(db.Trans(0, 50))

    gds = kit_copy(kit, tmp_path / "moved_rail.gds", move_rail)
    out = tmp_path / "row_template.toml"
    assert_refused(run("--gds", gds, "--out", out), out, "sg13g2_nand2_1", "rails.vss_y")
