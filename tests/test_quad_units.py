"""Varactor unit rewrite tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from bench_setup import BenchError  # noqa: E402
from quad_units import unit_netlist  # noqa: E402

NETLIST = """.subckt lo_buffer a y vdd vss
X1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
.ends
.subckt qvco_core VDDA VSSA VTUNE IP IN
XM38 vai VTUNE VSSA sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=140
XM39 vbi VTUNE VSSA sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=140
XM5 IN gni sni VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=10 m=10
.ends
"""


def test_varactors_take_vm():
    text = unit_netlist(NETLIST)
    assert "XM38 vai VTUNE VSSA sky130_fd_pr__cap_var_lvt w=5 l=0.18 vm=140\n" in text
    assert "XM39 vbi VTUNE VSSA sky130_fd_pr__cap_var_lvt w=5 l=0.18 vm=140\n" in text


def test_other_devices_keep_m():
    text = unit_netlist(NETLIST)
    assert "mult=10 m=10" in text
    assert "l=0.15 m=4" in text


def test_varactor_without_m_fails():
    with pytest.raises(BenchError):
        unit_netlist(NETLIST.replace("l=0.18 m=140\nXM39", "l=0.18\nXM39"))


def test_missing_core_fails():
    with pytest.raises(BenchError):
        unit_netlist(NETLIST.replace("qvco_core", "other_core"))
