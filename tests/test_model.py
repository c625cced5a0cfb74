import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "model"
CASES = ROOT / "tests" / "cases"
TIME_LIMIT = 600


def build_plant_bench():
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / "rioma_plant_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(output), "-s", "rioma_plant_tb",
               str(ROOT / "model" / "rioma_plant.sv"), str(ROOT / "model" / "rioma_plant_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode == 0, result.stderr
    return output


@pytest.fixture(scope="module")
def plant_bench():
    return build_plant_bench()


# PLANT

def test_plant_known_answers(plant_bench, tmp_path):
    result = subprocess.run(["vvp", "-n", str(plant_bench), f"+work={tmp_path}"],
                            capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode == 0, result.stderr
    failures = re.findall(r"^FAIL .*$", result.stdout, re.M)
    done = re.search(r"^DONE (\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert done, result.stdout
    assert not failures and int(done.group(2)) == 0, "\n".join(failures)
    assert int(done.group(1)) >= 17


@pytest.mark.parametrize("table, message", [
    (CASES / "model_table_garbled.csv", "is not band,fine,f_hz"),
    (CASES / "model_table_short.csv", "has no code in band"),
    (CASES / "model_table_missing.csv", "cannot open table"),
])
def test_plant_refuses_a_bad_table(plant_bench, table, message):
    result = subprocess.run(["vvp", "-n", str(plant_bench), f"+table={table}"],
                            capture_output=True, text=True, timeout=TIME_LIMIT)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "loaded" not in result.stdout
