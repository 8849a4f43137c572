"""Device voltage tests."""

import pytest

from measure import wake
from measure.device_voltage import cell_devices, device_voltages, parse_pairs
from measure.waveform import WaveformError

NETLIST = """* cells
.subckt other a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt core VDDA VSSA BANK0 IP IN
XMS0 x0 BANK0 y0 VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
+ ad=1 as=1 pd=1 ps=1
XMP IP g VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=20
XCB IP x0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 x0 y0 VSSA sky130_fd_pr__res_high_po W=0.35 L=20
XVA va VTUNE VSSA sky130_fd_pr__cap_var_lvt W=5 L=0.18 VM=140
CW1 IP VSSA 30f
.ends
"""


def pairs_text(values):
    lines = ["core net pairs, largest absolute difference in V"]
    lines += [f"{first} {second} {volts}" for (first, second), volts in values.items()]
    return "\n".join(lines + ["end"]) + "\n"


# Every pair the devices of NETLIST need, with the switch's gate to drain the largest
PAIRS = {
    ("bank0", "y0"): 1.20,
    ("bank0", "x0"): 2.15,
    ("x0", "y0"): 0.40,
    ("g", "vdda"): 1.00,
    ("g", "ip"): 1.10,
    ("ip", "vdda"): 0.90,
    ("va", "vtune"): 1.70,
}


def test_devices_found_by_their_nets():
    devices = cell_devices(NETLIST, "core")
    assert [device.name for device in devices] == ["xms0", "xmp", "xva"]
    assert devices[0].nets == {"d": "x0", "g": "bank0", "s": "y0"}
    assert devices[2].nets == {"g": "va", "w": "vtune"}


def test_largest_voltage_names_device_and_pair():
    results = device_voltages(cell_devices(NETLIST, "core"), parse_pairs(pairs_text(PAIRS)))
    assert results[0].volts == pytest.approx(2.15)
    assert (results[0].device.name, results[0].pair) == ("xms0", "gd")
    assert "x0" in results[0].describe() and "bank0" in results[0].describe()
    assert [result.device.name for result in results] == ["xms0", "xva", "xmp"]


@pytest.mark.parametrize("pair", [("bank0", "x0"), ("x0", "bank0")])
def test_pair_order_does_not_matter(pair):
    values = {key: value for key, value in PAIRS.items() if key != ("bank0", "x0")}
    values[pair] = 2.15
    results = device_voltages(cell_devices(NETLIST, "core"), parse_pairs(pairs_text(values)))
    assert results[0].volts == pytest.approx(2.15)


def test_worst_taken_in_both_orders():
    # The larger of two unequal devices wins wherever it sits in the netlist
    for gate_drain, gate_source in ((1.3, 1.9), (1.9, 1.3)):
        values = PAIRS | {("bank0", "x0"): gate_drain, ("g", "ip"): gate_source}
        results = device_voltages(cell_devices(NETLIST, "core"), parse_pairs(pairs_text(values)))
        assert results[0].volts == pytest.approx(1.9)
        assert results[0].device.name == ("xms0" if gate_drain > gate_source else "xmp")


def test_missing_pair_fails():
    values = {key: value for key, value in PAIRS.items() if key != ("x0", "y0")}
    with pytest.raises(WaveformError, match="between x0 and y0"):
        device_voltages(cell_devices(NETLIST, "core"), parse_pairs(pairs_text(values)))


@pytest.mark.parametrize(
    "text, message",
    [
        ("title\nbank0 x0 2.15\n", "no end line"),
        ("title\nbank0 x0\nend\n", "holds 2 fields"),
        ("title\nbank0 x0 nan\nend\n", "not a magnitude"),
        ("title\nbank0 x0 -0.2\nend\n", "not a magnitude"),
        ("title\nbank0 x0 high\nend\n", "not a voltage"),
        ("title\nend\n", "no pair"),
        ("", "no end line"),
    ],
)
def test_garbled_pairs_fail(text, message):
    with pytest.raises(WaveformError, match=message):
        parse_pairs(text)


def test_missing_cell_or_devices_fail():
    with pytest.raises(WaveformError, match="no subcircuit"):
        cell_devices(NETLIST, "qvco_core")
    with pytest.raises(WaveformError, match="no transistor"):
        cell_devices(".subckt core a b\nR1 a b 1k\n.ends\n", "core")
    with pytest.raises(WaveformError, match="not a kit device"):
        cell_devices(".subckt core a b\nX1 a b inner\n.ends\n", "core")
    with pytest.raises(WaveformError, match="has 3 nets"):
        cell_devices(".subckt core a b\nX1 a b a sky130_fd_pr__nfet_01v8 W=1\n.ends\n", "core")


def test_command_prints_the_largest_voltage(tmp_path, capsys):
    (tmp_path / "pairs.txt").write_text(pairs_text(PAIRS))
    (tmp_path / "cells.spice").write_text(NETLIST)
    worst = wake.largest_device_voltage(str(tmp_path / "pairs.txt"), str(tmp_path / "cells.spice"), "core")
    assert worst == pytest.approx(2.15)
    output = capsys.readouterr().out
    assert "|Vgd| 2.1500 V on xms0" in output


def test_command_fails_on_missing_file(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(WaveformError, match="cannot read"):
        wake.largest_device_voltage(str(tmp_path / "pairs.txt"), str(tmp_path / "cells.spice"), "core")
