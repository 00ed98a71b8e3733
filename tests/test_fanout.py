import pytest

from ucan import ROOT, fanout

CASES = ROOT / "tests" / "cases"
KNOWN = {"xor4": (["Y", "A", "B", "VDD", "VSS"], ["A", "B"]),
         "ucan_fa_1": (["CO", "S", "A", "B", "CI", "VDD", "VSS"], [])}


def spice(count):
    return "\n".join(f"Xc{number} y{number} a b VDD VSS xor4" for number in range(count)) + "\n"


def test_two_diffusion_pins_on_a_net_pass():
    instances = fanout.spice_instances(spice(2), KNOWN)
    fanout.check(instances, KNOWN)
    assert [pin for _, pin in fanout.count(instances, KNOWN)["a"]] == ["A", "A"]


def test_three_diffusion_pins_on_a_net_fail():
    with pytest.raises(fanout.FanoutError, match="net a has 3 diffusion-driving pins"):
        fanout.check(fanout.spice_instances(spice(3), KNOWN), KNOWN)


def test_gate_only_pins_do_not_count():
    text = "\n".join(f"Xf{number} co s a b ci VDD VSS ucan_fa_1" for number in range(5))
    fanout.check(fanout.spice_instances(text, KNOWN), KNOWN)


def verilog(folder, text):
    path = folder / "top.v"
    path.write_text(text)
    return path


def fa14():
    return fanout.diffusion(["ucan_fa14_1"], str(ROOT / "cells" / "{cell}" / "{cell}.cdl"))


def test_verilog_named_ports(tmp_path):
    text = """
    module top (a, b);
      input a, b;
      xor4 c0 (.Y(y0), .A(a), .B(b));
      xor4 c1 (.Y(y1), .A(a), .B(n1));
      xor4 c2 (.Y(y2), .A(n1), .B(a));
    endmodule
    """
    instances = fanout.verilog_instances(verilog(tmp_path, text), KNOWN)
    assert len(instances) == 3
    with pytest.raises(fanout.FanoutError, match=r"net a has 3 diffusion-driving pins \(c0.A, c1.A, c2.B\)"):
        fanout.check(instances, KNOWN)


def test_ucan_fa14_1_ci_drives_diffusion():
    assert fa14()["ucan_fa14_1"][1] == ["CI"]


def test_missing_semicolon_is_unreadable():
    with pytest.raises(fanout.FanoutError, match=r"fanout_semicolon.v:9: ERROR: syntax error"):
        fanout.verilog_instances(CASES / "fanout_semicolon.v", fa14())


def test_positional_ports_are_counted():
    known = fa14()
    instances = fanout.verilog_instances(CASES / "fanout_positional.v", known)
    assert [connections["CI"] for _, _, connections in instances] == ["ci"] * 3
    assert instances[1][2] == {"CO": "co[1]", "S": "s[1]", "A": "a[1]", "B": "b[1]", "CI": "ci"}
    with pytest.raises(fanout.FanoutError, match=r"net ci has 3 diffusion-driving pins \(fa0.CI, fa1.CI, fa2.CI\)"):
        fanout.check(instances, known)


def test_positional_count_must_match_the_model(tmp_path):
    text = "module top (a, b, ci);\n  input a, b, ci;\n  ucan_fa14_1 fa0 (co, s, a, ci);\nendmodule\n"
    with pytest.raises(fanout.FanoutError, match="instance fa0 of ucan_fa14_1 has 4 connections for 5 ports"):
        fanout.verilog_instances(verilog(tmp_path, text), fa14())


def test_hierarchy_is_flattened():
    known = fa14()
    instances = fanout.verilog_instances(CASES / "fanout_hierarchy.v", known)
    assert sorted(name for name, _, _ in instances) == ["high.fa0", "high.fa1", "low.fa0", "low.fa1"]
    with pytest.raises(fanout.FanoutError, match="net ci has 4 diffusion-driving pins"):
        fanout.check(instances, known)


@pytest.mark.parametrize("text, message", [
    ("module top (a, b, ci);\n  input a, b, ci;\n  ucan_ha_1 ha0 (.CO(co), .S(s), .A(a), .B(b));\nendmodule\n",
     "instance ha0 is of ucan_ha_1, which is not among the cells read"),
    ("module ucan_fa14_1 (CO, S, A, B, CI);\n  output CO, S;\n  input A, B, CI;\n  assign S = A ^ B ^ CI;\n"
     "endmodule\n", "defines module ucan_fa14_1"),
    ("module top (a, b, ci);\n  input a, b;\n  input [1:0] ci;\n  ucan_fa14_1 fa0 (.CO(co), .S(s), .A(a), .B(b), .CI(ci));\nendmodule\n",
     "instance fa0 connects 2 bits to pin CI"),
])
def test_unreadable_verilog_is_refused(tmp_path, text, message):
    with pytest.raises(fanout.FanoutError, match=message):
        fanout.verilog_instances(verilog(tmp_path, text), fa14())


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(fanout.FanoutError, match="yosys is not on PATH"):
        fanout.verilog_instances(CASES / "fanout_positional.v", fa14())


@pytest.mark.parametrize("text, message", [
    ("Xc0 y a VDD VSS xor4\n", "has 4 nets for 5 ports"),
    ("X0\n", "instance X0 has no cell"),
])
def test_garbled_spice_is_refused(text, message):
    with pytest.raises(fanout.FanoutError, match=message):
        fanout.spice_instances(text, KNOWN)


def test_unconnected_diffusion_pin_is_refused(tmp_path):
    text = "module top (b);\n  input b;\n  xor4 c0 (.Y(y), .B(b));\nendmodule\n"
    instances = fanout.verilog_instances(verilog(tmp_path, text), KNOWN)
    with pytest.raises(fanout.FanoutError, match="leaves pin A unconnected"):
        fanout.count(instances, KNOWN)


def test_main_reads_the_cells_and_refuses_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "block.sp"
    netlist.write_text("Xf0 co s a b ci VDD VSS ucan_fa_1\n")
    assert fanout.main([str(netlist), "--cells", "ucan_fa_1", "ucan_ha_1"]) == 0
    assert fanout.main([str(tmp_path / "missing.sp"), "--cells", "ucan_fa_1"]) == 1
    assert "missing.sp" in capsys.readouterr().err


def test_main_fails_on_both_probe_netlists(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    for case in ("fanout_semicolon.v", "fanout_positional.v"):
        assert fanout.main([str(CASES / case), "--cells", "ucan_fa14_1"]) == 1
    errors = capsys.readouterr().err
    assert "syntax error" in errors and "net ci has 3 diffusion-driving pins" in errors
