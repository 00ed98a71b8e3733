import os
import subprocess
from pathlib import Path

from ucan import characterise


def simulate(folder, title, netlist, instance, body, vdd):
    """A deck of its own, not the characteriser's, with the same models and netlist at typ_1p20V_25C;
    returns its measurements by lower-case name."""
    pdk_root = Path(os.environ["PDK_ROOT"])
    (folder / ".spiceinit").write_text(characterise.spiceinit(pdk_root))
    deck = "\n".join([
        f"* {title}",
        f".lib {pdk_root / characterise.MODELS} mos_tt",
        ".temp 25",
        ".options num_threads=1",
        f".include {netlist}",
        instance,
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        body,
        ".end",
        ""])
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        match = characterise.MEASURE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values

