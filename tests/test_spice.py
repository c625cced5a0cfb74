import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """* cells
.subckt bias en ib vdd vss
r1 ib vss 1k
.ends bias
.SUBCKT frontend inp inn fb fbb early ref ib vdd vss
XM0 ref inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
.ends frontend
"""


# SUBCIRCUITS

def test_subcircuit_body_by_name_in_any_case():
    assert spice.subcircuit(NETLIST, "frontend") == ["XM0 ref inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2"]
    assert spice.subcircuit(NETLIST, "bias") == ["r1 ib vss 1k"]
    assert spice.subcircuit(NETLIST, "rx") is None


def test_subcircuit_without_its_end_fails():
    with pytest.raises(MeasureError):
        spice.subcircuit(NETLIST.replace(".ends frontend\n", ""), "frontend")


# FRONT END INCLUDE

def test_frontend_schematic_is_included_only_when_the_netlist_lacks_the_block(tmp_path):
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(NETLIST)
    assert spice.frontend_lines(str(drawn)) == []
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(NETLIST.replace("frontend", "rx"))
    lines = spice.frontend_lines(str(schematic))
    assert len(lines) == 1 and lines[0].startswith(".include ") and lines[0].endswith("circuits/frontend.spice")


def test_frontend_include_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        spice.frontend_lines(str(tmp_path / "missing.spice"))
