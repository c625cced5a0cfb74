import itertools
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import rx_sizing  # noqa: E402
from rx_sizing import NAMES, SizingError  # noqa: E402

AXES = [[0.5, 1.0, 1.5], [1.0, 2.0], [1.0, 1.5, 2.0], [1.0, 3.0]]
RX = os.path.join(os.path.dirname(__file__), "..", "circuits", "rx.spice")


def grid_rows(function, corners=("tt", "slow")):
    rows = []
    for corner in corners:
        for point in itertools.product(*AXES):
            jitter, power = function(corner, *point)
            rows.append({"corner": corner, **dict(zip(NAMES, point)),
                         "jitter_fs": jitter, "power_mw": power, "status": "ok"})
    return rows


def write_rows(path, rows):
    rx_sizing.write_grid(str(path), [{**row, "seconds": 1.0} for row in rows])


# INTERPOLATION

def test_power_law_is_exact_between_grid_points():
    def function(corner, tail, copy, buffer, band):
        scale = 1.0 if corner == "tt" else 1.3
        return (scale * 300 * tail ** -0.5 * copy ** -0.1 * buffer ** -0.2 * band ** 0.05,
                2.0 * tail ** 0.9 * copy ** 0.2)

    axes, surfaces = rx_sizing.surfaces(grid_rows(function))
    point = [0.8, 1.3, 1.7, 2.2]
    jitter, _ = surfaces["slow"](point)
    assert jitter[0] == pytest.approx(function("slow", *point)[0], rel=1e-9)
    jitter, power = surfaces["tt"](point)
    assert jitter[0] == pytest.approx(function("tt", *point)[0], rel=1e-9)
    assert power[0] == pytest.approx(function("tt", *point)[1], rel=1e-9)


def test_smooth_surface_is_close_off_the_grid():
    def function(corner, tail, copy, buffer, band):
        return 200 / (tail ** 0.5 + 0.3 * copy ** 0.2), 1.0 + 3.0 * tail + 0.5 * buffer

    _, surfaces = rx_sizing.surfaces(grid_rows(function))
    point = [0.75, 1.5, 1.25, 2.0]
    jitter, power = surfaces["tt"](point)
    assert jitter[0] == pytest.approx(function("tt", *point)[0], rel=0.02)
    assert power[0] == pytest.approx(function("tt", *point)[1], rel=0.02)


def test_failed_grid_run_fails_its_neighbourhood():
    rows = grid_rows(lambda corner, *point: (200.0, 3.0))
    rows[0]["jitter_fs"] = float("nan")
    rows[0]["status"] = "failed: test"
    _, surfaces = rx_sizing.surfaces(rows)
    near, _ = surfaces["tt"]([0.6, 1.1, 1.1, 1.1])
    far, _ = surfaces["tt"]([1.4, 1.9, 1.9, 2.9])
    assert math.isinf(near[0])
    assert far[0] == pytest.approx(200.0)


# PICK

def test_pick_takes_the_lowest_worst_power_that_meets():
    jitter = [[200, 240], [210, 230]]
    assert rx_sizing.pick(jitter, [[3.0, 4.0], [3.5, 3.9]], 250) == 1
    assert rx_sizing.pick(jitter, [[3.5, 3.9], [3.0, 4.0]], 250) == 0
    assert rx_sizing.pick(jitter[::-1], [[3.5, 3.9], [3.0, 4.0]], 250) == 0


def test_pick_refuses_a_point_that_misses_one_corner():
    jitter = [[200, 200, 200, 200, 251], [240, 240, 240, 240, 240]]
    power = [[1.0, 1.0, 1.0, 1.0, 1.0], [4.0, 4.0, 4.0, 4.0, 4.0]]
    assert rx_sizing.pick(jitter, power, 250) == 1
    assert rx_sizing.pick([row[::-1] for row in jitter], power, 250) == 1
    assert rx_sizing.pick([jitter[0]], [power[0]], 250) is None


def test_pick_refuses_mismatched_arrays():
    with pytest.raises(SizingError):
        rx_sizing.pick([[200, 200]], [[1.0]], 250)


# GRID FILES

def test_grid_file_round_trip(tmp_path):
    rows = grid_rows(lambda corner, *point: (200.0 + sum(point), 3.0))
    write_rows(tmp_path / "grid.csv", rows)
    read = rx_sizing.read_grid(str(tmp_path / "grid.csv"))
    assert len(read) == len(rows)
    assert read[5]["jitter_fs"] == pytest.approx(rows[5]["jitter_fs"])


def test_missing_grid_file_fails(tmp_path):
    with pytest.raises(SizingError):
        rx_sizing.read_grid(str(tmp_path / "grid.csv"))


def test_garbled_grid_file_fails(tmp_path):
    rows = grid_rows(lambda corner, *point: (200.0, 3.0))
    write_rows(tmp_path / "grid.csv", rows)
    text = (tmp_path / "grid.csv").read_text().splitlines()
    text[5] = text[5].replace("200.0", "2OO.0", 1)
    (tmp_path / "grid.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(SizingError):
        rx_sizing.read_grid(str(tmp_path / "grid.csv"))


def test_grid_file_without_a_column_fails(tmp_path):
    (tmp_path / "grid.csv").write_text("corner,tail,copy\ntt,1.0,1.0\n")
    with pytest.raises(SizingError):
        rx_sizing.read_grid(str(tmp_path / "grid.csv"))


def test_grid_with_a_hole_fails():
    rows = grid_rows(lambda corner, *point: (200.0, 3.0))
    del rows[7]
    with pytest.raises(SizingError):
        rx_sizing.surfaces(rows)


# NETLIST

def device_parameter(text, device, name):
    for line in text.splitlines():
        if line.split() and line.split()[0] == device:
            return float(line.split(f" {name}=")[1].split()[0])
    raise AssertionError(f"no {device}")


def test_scaling_sets_counts_from_the_base_sizes():
    text = rx_sizing.scale_rx(open(RX).read(), {"tail": 2.0, "copy": 0.5, "buffer": 1.0, "out_band": 3.0})
    assert device_parameter(text, "xtail", "m") == pytest.approx(124)
    assert device_parameter(text, "xload_n", "m") == pytest.approx(42)
    assert device_parameter(text, "xcopy_p", "m") == pytest.approx(8)
    assert device_parameter(text, "xmirror_out", "m") == pytest.approx(8)
    assert device_parameter(text, "xdegen_in", "w") == pytest.approx(1.0)
    assert device_parameter(text, "xbuf_p", "m") == pytest.approx(5)
    assert device_parameter(text, "xout_band", "m") == pytest.approx(3)
    assert device_parameter(text, "xin_p", "w") == pytest.approx(4)


def test_scaling_fails_on_a_missing_device():
    text = "\n".join(line for line in open(RX).read().splitlines() if not line.startswith("xmirror_in"))
    with pytest.raises(SizingError):
        rx_sizing.scale_rx(text, dict.fromkeys(NAMES, 1.0))


def test_finger_counts_round_to_whole_fingers():
    counts, actual = rx_sizing.finger_counts({"tail": 0.74, "copy": 1.52, "buffer": 1.3, "out_band": 2.4})
    assert counts["xtail"] == 46
    assert counts["xload_p"] == 16
    assert counts["xcopy_n"] == 24
    assert counts["xbuf_n"] == 6
    assert counts["xout_band"] == 2
    assert actual["tail"] == pytest.approx(46 / 62)
    assert actual["buffer"] == pytest.approx(6 / 5)


def test_bench_figures_parse_and_ignore_other_lines():
    figures = rx_sizing.parse_figures("jitter_fs = 210.5\nnote = 3\npower_mw = 4.2e0\njitter_fs_x = 1\n")
    assert figures == {"jitter_fs": 210.5, "power_mw": 4.2}
    assert not np.isnan(figures["power_mw"])


def test_whole_counts_override_the_scaled_ones_and_read_back():
    counts, actual = rx_sizing.finger_counts({"tail": 0.74, "copy": 1.5, "buffer": 1.6, "out_band": 2.0})
    text = rx_sizing.scale_rx(open(RX).read(), actual, counts)
    assert device_parameter(text, "xload_p", "m") == 16
    read, factors = rx_sizing.file_counts(text)
    assert read == counts
    assert factors["tail"] == pytest.approx(46 / 62)
    assert factors["buffer"] == pytest.approx(8 / 5)
