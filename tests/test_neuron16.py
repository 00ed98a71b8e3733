import os
import re
import shutil
import subprocess
import tomllib

import pytest

from ucan import ROOT, fanout

NETLIST = ROOT / "blocks" / "neuron16" / "neuron16.v"
BENCH = ROOT / "tests" / "cases" / "neuron16_tb.v"
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s+\((\s*\..*)\);$", re.MULTILINE)


def instances(netlist):
    """(cell, name, {pin: net}) for every instance of a netlist."""
    return [(cell, name, dict(re.findall(r"\.(\w+)\(([^()]*)\)", body)))
            for cell, name, body in INSTANCE.findall(netlist.read_text())]


def kit_models(folder):
    """The kit's cell models without their specify blocks, which Icarus Verilog cannot read.

    The flip-flops take their inputs through delayed_* nets that only the specify block drives,
    so each is tied to its pin instead.
    """
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    models = f"{kit}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    text = open(f"{models}/sg13g2_stdcell.v").read()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.DOTALL)

    def tie(match):
        names = re.findall(r"delayed_(\w+)", match.group(0))
        return match.group(0) + "".join(f"\n\tassign delayed_{name} = {name};" for name in names)

    text = re.sub(r"wire\s+delayed_[^;]*;", tie, text)
    path = folder / "sg13g2_stdcell_functional.v"
    path.write_text(text)
    return [path, f"{models}/sg13g2_udp.v"]


def simulate(folder, netlist):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not on PATH"
    used = {cell for cell, _, _ in instances(netlist) if cell.startswith("ucan_")}
    missing = sorted(cell for cell in used if not (ROOT / "cells" / cell / f"{cell}.v").is_file())
    assert missing == [], "no Verilog model (python -m ucan.verilog) of " + ", ".join(missing)
    cells = sorted(str(path) for path in (ROOT / "cells").glob("ucan_*/ucan_*.v"))
    binary = folder / "neuron16.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), str(netlist), *cells,
                    *map(str, kit_models(folder))], check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    match = re.search(r"neuron16: (\d+) cases, (\d+) errors", output)
    assert match, output[-2000:]
    return int(match.group(1)), int(match.group(2))


def test_netlist_against_the_behavioural_model(tmp_path, capsys):
    cases, errors = simulate(tmp_path, NETLIST)
    with capsys.disabled():
        print(f"\nneuron16 function test: {cases} cases, {errors} errors")
    assert cases == 17 * 32 + 1000
    assert errors == 0


def test_a_wrong_compare_input_is_caught(tmp_path):
    # A copy with the top compare stage reading the wrong threshold bit
    text = NETLIST.read_text()
    wrong = re.sub(r"(ucan_maj3_1 cmp4 \(.*?\.B\()t_n4\)", r"\1t_n3)", text)
    assert wrong != text
    path = tmp_path / "neuron16_wrong.v"
    path.write_text(wrong)
    assert simulate(tmp_path, path)[1] > 0


def test_every_library_cell_has_a_role():
    cells = tomllib.loads((ROOT / "signoff" / "ucan.toml").read_text())["library"]["cells"]
    text = NETLIST.read_text()
    assert [cell for cell in cells if not re.search(rf"^\s*{cell}\s", text, re.MULTILINE)] == []


def test_committed_netlist_is_the_generators(tmp_path):
    out = tmp_path / "neuron16.v"
    subprocess.run(["python3", str(ROOT / "blocks" / "neuron16" / "generate.py"), "--out", str(out)], check=True,
                   capture_output=True)
    assert out.read_text() == NETLIST.read_text()


def test_carry_save_adders_are_ucan_fa14_1_and_the_ripple_ucan_fa_1():
    # Sums of the reduction are named r<stage>w<weight>n<index>_s, those of the ripple c<weight>_s
    roles = {}
    for cell, name, pins in instances(NETLIST):
        if "CI" in pins:
            if re.fullmatch(r"r\d+w\d+n\d+_s", pins["S"]):
                role = "reduction"
            elif re.fullmatch(r"c\d+_s", pins["S"]):
                role = "ripple"
            else:
                role = name
            roles.setdefault(role, set()).add(cell)
    assert roles == {"reduction": {"ucan_fa14_1"}, "ripple": {"ucan_fa_1"}}


def test_diffusion_pins_keep_to_the_fanout_limit():
    cells = sorted({cell for cell, _, _ in instances(NETLIST) if cell.startswith("ucan_")})
    known = fanout.diffusion(cells, str(ROOT / "cells" / "{cell}" / "{cell}.cdl"))
    found = fanout.verilog_instances(NETLIST, known)
    assert len(found) == len([cell for cell, _, _ in instances(NETLIST) if cell in known])
    assert fanout.count(found, known), "no UCAN cell of neuron16 drives diffusion, so the check is empty"
    fanout.check(found, known)


def test_flow_places_every_ucan_cell_of_the_netlist():
    config = (ROOT / "blocks" / "neuron16" / "config.mk").read_text()
    listed = re.search(r"^UCAN_CELLS\s*=(.*)$", config, re.MULTILINE).group(1).split()
    assert sorted(listed) == sorted({cell for cell, _, _ in instances(NETLIST) if cell.startswith("ucan_")})
