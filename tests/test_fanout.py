import pytest

from ucan import ROOT, fanout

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


def test_verilog_named_ports():
    text = """
    module top (a, b);
      xor4 c0 (.Y(y0), .A(a), .B(b));
      xor4 c1 (.Y(y1), .A(a), .B(n1));
      xor4 c2 (.Y(y2), .A(n1), .B(a));
    endmodule
    """
    instances = fanout.verilog_instances(text, KNOWN)
    assert len(instances) == 3
    with pytest.raises(fanout.FanoutError, match=r"net a has 3 diffusion-driving pins \(c0.A, c1.A, c2.B\)"):
        fanout.check(instances, KNOWN)


@pytest.mark.parametrize("text, message", [
    ("Xc0 y a VDD VSS xor4\n", "has 4 nets for 5 ports"),
    ("X0\n", "instance X0 has no cell"),
])
def test_garbled_spice_is_refused(text, message):
    with pytest.raises(fanout.FanoutError, match=message):
        fanout.spice_instances(text, KNOWN)


def test_unconnected_diffusion_pin_is_refused():
    instances = fanout.verilog_instances("xor4 c0 (.Y(y), .B(b));", KNOWN)
    with pytest.raises(fanout.FanoutError, match="leaves pin A unconnected"):
        fanout.count(instances, KNOWN)


def test_main_reads_the_cells_and_refuses_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "block.sp"
    netlist.write_text("Xf0 co s a b ci VDD VSS ucan_fa_1\n")
    assert fanout.main([str(netlist), "--cells", "ucan_fa_1", "ucan_ha_1"]) == 0
    assert fanout.main([str(tmp_path / "missing.sp"), "--cells", "ucan_fa_1"]) == 1
    assert "missing.sp" in capsys.readouterr().err
