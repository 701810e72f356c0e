# Guard ring rule tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "rules", "guard_ring.py")
CASES = os.path.join(ROOT, "tests", "cases", "guard_ring")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


# Build one case into a folder
def build(case, folder):
    script = os.path.join(CASES, case + ".py")
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([PYTHON, script, str(folder)], capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, f"case {case} did not build:\n{result.stdout}{result.stderr}"
    path = os.path.join(folder, case + ".gds")
    assert os.path.isfile(path), f"case {case} wrote no {path}"
    return path


# Run the deck and echo its report
def run_deck(*arguments):
    result = subprocess.run([PYTHON, DECK, *map(str, arguments)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


# Keep the fault lines
def fault_lines(output):
    return [line for line in output.splitlines() if " FAIL " in line or ": FAIL:" in line]


@pytest.mark.parametrize("case", ["good", "good_hierarchy"])
def test_good_case_passes(case, tmp_path):
    status, output = run_deck(build(case, tmp_path))
    assert status == 0, output
    assert fault_lines(output) == []
    last = output.strip().splitlines()[-1]
    assert last == f"guard_ring: gr_{case}: 1 NMOS and 1 PMOS devices in closed rings, 0 faults"


# Planted cases and the start of their fault line
PLANTED = [
    ("ring_missing", "FAIL NMOS gates at (0.575, 0.000)-(0.925, 1.000) um: missing ring"),
    ("ring_gap", "FAIL NMOS gates at (0.575, 0.000)-(0.925, 1.000) um: ring not closed, "
                 "gap at (2.200, 0.640)-(2.600, 0.810) um"),
    ("ring_wrong_net", "FAIL NMOS gates at (0.575, 0.000)-(0.925, 1.000) um: "
                       "ring tied to OUT instead of VSS"),
    ("ring_unlabelled", "FAIL NMOS gates at (0.575, 0.000)-(0.925, 1.000) um: "
                        "ring not tied to any labelled net"),
    ("pmos_ring_p_plus", "FAIL PMOS gates at (6.575, 0.000)-(6.925, 1.000) um: "
                         "ring of p+ where n+ is needed"),
]


@pytest.mark.parametrize("case, message", PLANTED, ids=[case for case, _ in PLANTED])
def test_planted_case_fails(case, message, tmp_path):
    status, output = run_deck(build(case, tmp_path))
    assert status == 1, output
    faults = fault_lines(output)
    assert len(faults) == 1, output
    assert faults[0].startswith(f"guard_ring: gr_{case}: {message}"), output
    assert output.strip().splitlines()[-1].endswith("devices checked, 1 fault")


def test_wrong_expected_net_fails(tmp_path):
    status, output = run_deck(build("good", tmp_path), "--nmos-net", "GND")
    assert status == 1, output
    assert "ring tied to VSS instead of GND" in output


def test_no_transistor_fails(tmp_path):
    status, output = run_deck(build("no_transistor", tmp_path))
    assert status == 1, output
    assert "no transistor" in output


def test_missing_top_cell_fails(tmp_path):
    status, output = run_deck(build("good", tmp_path), "--top", "absent_cell")
    assert status == 1, output
    assert "top cell absent_cell not found" in output


def test_missing_gds_fails(tmp_path):
    status, output = run_deck(tmp_path / "absent.gds")
    assert status == 1, output
    assert "not found" in output


def test_garbage_gds_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    status, output = run_deck(path)
    assert status == 1, output
    assert "does not read" in output


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    status, output = run_deck(path)
    assert status == 1, output
    assert "FAIL" in output
