import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import net_capacitance  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "net_capacitance.py")

NETLIST = """* frontend, extracted by Magic
.subckt frontend inp inn fb fbb early ref ib vdd vss
X0 xpd_outm xpd_outp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 xpd_outm vss 2e-15
Cw1 vdd xpd_outm 1.5e-15
Cw2 xpd_outp xpd_outm 0.5e-15
Cw3 xpd_outp vss 1e-15
Cw4 ref vdd 4e-15
C5 xpd_outp vss 9e-15
.ends frontend
"""


# SUMS

def test_every_capacitor_touching_a_net_counts_in_either_order():
    totals = net_capacitance.wiring(NETLIST)
    assert totals["xpd_outm"] == pytest.approx(4.0)
    assert totals["xpd_outp"] == pytest.approx(1.5)
    assert totals["vdd"] == pytest.approx(5.5)


def test_device_capacitors_are_not_wiring():
    assert net_capacitance.wiring(NETLIST)["vss"] == pytest.approx(3.0)


def test_figures_take_the_flat_names():
    values = net_capacitance.figures(net_capacitance.wiring(NETLIST), ["outm", "outp", "ref"])
    assert values == pytest.approx({"outm": 4.0, "outp": 1.5, "ref": 4.0})


# SYMMETRY

def test_mismatch_is_over_the_larger_in_both_orders():
    assert net_capacitance.mismatch(4.0, 2.0) == pytest.approx(50.0)
    assert net_capacitance.mismatch(2.0, 4.0) == pytest.approx(50.0)


# BAD INPUT

def test_a_net_without_wiring_fails():
    with pytest.raises(net_capacitance.NetlistError):
        net_capacitance.figures(net_capacitance.wiring(NETLIST), ["x1"])


def test_a_garbled_capacitor_fails():
    with pytest.raises(net_capacitance.NetlistError):
        net_capacitance.wiring(NETLIST.replace("2e-15", "2fF?"))
    with pytest.raises(net_capacitance.NetlistError):
        net_capacitance.wiring(NETLIST.replace("Cw3 xpd_outp vss", "Cw3 xpd_outp"))


def test_a_netlist_without_wiring_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cw"))
    with pytest.raises(net_capacitance.NetlistError):
        net_capacitance.wiring(text)


def test_the_script_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "net_capacitance" in result.stderr


def test_the_script_fails_on_a_partial_netlist(tmp_path):
    path = tmp_path / "frontend.spice"
    path.write_text(NETLIST)
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode != 0
