"""Cell widths in sites beside the nearest kit composition, from LEF SIZE statements."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78

# Nearest kit composition and the aim, in sites, of each cell
COMPOSITIONS = {
    "ucan_maj3_1": (["sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_o21ai_1"], 8),
    "ucan_fa_1": (["sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"], 17),
    "ucan_fa14_1": (["sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"], 12),
    "ucan_ha_1": (["sg13g2_xor2_1", "sg13g2_and2_1"], 10),
}


class WidthError(Exception):
    pass


def macro_sizes(path):
    """MACRO name to (width, height) in um."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WidthError(f"{path}: {error.strerror}") from None
    sizes = {}
    for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        name, body = match.groups()
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.MULTILINE)
        if not size:
            raise WidthError(f"{path}: macro {name} has no SIZE")
        try:
            sizes[name] = (float(size.group(1)), float(size.group(2)))
        except ValueError:
            raise WidthError(f"{path}: macro {name} has an unreadable SIZE") from None
    if not sizes:
        raise WidthError(f"{path}: no complete MACRO")
    return sizes


def sites(width, name):
    count = width / SITE_WIDTH
    if abs(count - round(count)) > 1e-6:
        raise WidthError(f"{name} is {width} um wide, not a whole number of {SITE_WIDTH} um sites")
    return round(count)


def table(cell_lefs, kit_lef):
    kit = macro_sizes(kit_lef)
    rows = []
    for path in cell_lefs:
        for name, (width, height) in sorted(macro_sizes(path).items()):
            if name not in COMPOSITIONS:
                raise WidthError(f"{name} has no kit composition to compare with")
            if abs(height - ROW_HEIGHT) > 1e-6:
                raise WidthError(f"{name} is {height} um high, not one {ROW_HEIGHT} um row")
            parts, aim = COMPOSITIONS[name]
            missing = [part for part in parts if part not in kit]
            if missing:
                raise WidthError(f"the kit's LEF has no {', '.join(sorted(set(missing)))}")
            kit_sites = sum(sites(kit[part][0], part) for part in parts)
            own = sites(width, name)
            rows.append({
                "cell": name, "sites": own, "area": own * SITE_WIDTH * ROW_HEIGHT, "aim": aim,
                "met": own <= aim, "composition": parts, "kit_sites": kit_sites,
                "kit_area": kit_sites * SITE_WIDTH * ROW_HEIGHT,
            })
    return rows


def composition_text(parts):
    counts = {}
    for part in parts:
        counts[part] = counts.get(part, 0) + 1
    return ", ".join(f"{count} {part.removeprefix('sg13g2_')}" for part, count in counts.items())


def render(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - cell", "     - sites", "     - um2", "     - aim (sites)", "     - kit composition",
             "     - sites", "     - um2"]
    for row in rows:
        lines += [f"   * - {row['cell']}", f"     - {row['sites']}", f"     - {row['area']:.2f}",
                  f"     - {row['aim']} ({'met' if row['met'] else 'missed'})",
                  f"     - {composition_text(row['composition'])}", f"     - {row['kit_sites']}",
                  f"     - {row['kit_area']:.2f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Widths of UCAN cells beside kit compositions.")
    parser.add_argument("lefs", nargs="+")
    parser.add_argument("--kit-lef", default=os.path.join(os.environ.get("PDK_ROOT", ""), KIT_LEF))
    args = parser.parse_args(argv)
    try:
        rows = table(args.lefs, args.kit_lef)
    except WidthError as error:
        print(f"widths: {error}", file=sys.stderr)
        return 1
    print(render(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
