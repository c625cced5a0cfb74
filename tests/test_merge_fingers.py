import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")

FINGERS = """* test, extracted by Magic
.subckt pair a b g s vdd vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=1.2 ps=8.6 w=4 l=0.15
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.4 ps=2.0 w=4 l=0.15
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.15
X3 b g s vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.15
X4 a g s vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=2 l=0.15
X5 a s g vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.15
X6 a b sky130_fd_pr__cap_mim_m3_1 l=4.7 w=4.7
X7 a b vss sky130_fd_pr__res_high_po w=1 l=4
Cw0 a b 1.5e-16
.ends pair
"""


def devices(text):
    result = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            parameters = dict(word.split("=") for word in words[6:])
            result[tuple(words[1:5]) + (parameters["w"],)] = {name: float(value) for name, value in parameters.items()}
    return result


# MERGE

def test_fingers_in_either_orientation_merge_and_keep_their_junctions():
    merged = devices(merge_fingers.merge(FINGERS))
    group = merged[("a", "g", "s", "vss", "4")]
    assert group["m"] == 3
    # drain side a: 0.6 + 0.4 + 0.6, source side s: 1.2 + 0.2 + 0.6, each over three fingers
    assert group["ad"] * group["m"] == pytest.approx(1.6)
    assert group["as"] * group["m"] == pytest.approx(2.0)
    assert group["pd"] * group["m"] == pytest.approx(4.3 + 2.0 + 4.3)
    assert group["ps"] * group["m"] == pytest.approx(8.6 + 1.0 + 4.3)


def test_other_nodes_widths_or_gates_stay_apart():
    merged = devices(merge_fingers.merge(FINGERS))
    assert merged[("b", "g", "s", "vss", "4")]["m"] == 1
    assert merged[("a", "g", "s", "vss", "2")]["m"] == 1
    assert merged[("a", "s", "g", "vss", "4")]["m"] == 1
    assert sum(device["m"] for device in merged.values()) == 6


def test_passives_and_wiring_are_copied():
    text = merge_fingers.merge(FINGERS)
    assert "X6 a b sky130_fd_pr__cap_mim_m3_1 l=4.7 w=4.7" in text
    assert "X7 a b vss sky130_fd_pr__res_high_po w=1 l=4" in text
    assert "Cw0 a b 1.5e-16" in text
    assert text.splitlines()[1] == ".subckt pair a b g s vdd vss"
    assert text.rstrip().endswith(".ends pair")


# GARBLED INPUT

@pytest.mark.parametrize("broken", [
    FINGERS.replace("ad=0.6 pd=4.3 as=1.2", "ad=0.6 pd=4,3 as=1.2"),
    FINGERS.replace(" ad=0.2 pd=1.0", " pd=1.0"),
    FINGERS.replace("Cw0", "Lw0"),
    FINGERS.replace(".ends pair\n", ""),
    FINGERS.replace("w=2 l=0.15", "w=2 l=0.15 nf=2"),
    FINGERS + "+ w=1\n",
])
def test_a_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)


def test_a_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
