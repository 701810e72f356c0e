# Guard ring rule tests

import importlib.util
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


# Name the schematic netlist of a case
def netlist(name):
    return os.path.join(CASES, name + ".spice")


# Run the deck and echo its report
def run_deck(*arguments):
    result = subprocess.run([PYTHON, DECK, *map(str, arguments)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


# Run the deck on a case with its own netlist
def run_case(case, folder):
    return run_deck(build(case, folder), "--netlist", netlist(case))


# Keep the fault lines
def fault_lines(output):
    return [line for line in output.splitlines() if " FAIL " in line or ": FAIL:" in line]


GOOD = [
    ("good", 1, 1),
    ("good_hierarchy", 1, 1),
    ("good_boost", 1, 2),
    ("good_dummy", 2, 1),
    ("good_ring_in_ring", 1, 1),
]


@pytest.mark.parametrize("case, nmos, pmos", GOOD, ids=[case for case, _, _ in GOOD])
def test_good_case_passes(case, nmos, pmos, tmp_path):
    status, output = run_case(case, tmp_path)
    assert status == 0, output
    assert fault_lines(output) == []
    last = output.strip().splitlines()[-1]
    assert last == (f"guard_ring: gr_{case}: {nmos} NMOS and {pmos} PMOS devices "
                    f"in closed rings, 0 faults")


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
    ("boost_ring_vdd", "FAIL PMOS gates at (12.575, 0.000)-(12.925, 1.000) um: "
                       "ring tied to VDD instead of BOOST"),
    ("dummy_alone", "FAIL NMOS gates at (-5.425, 0.000)-(-5.075, 1.000) um: "
                    "only dummy gates in this ring"),
    ("extraction_error", "FAIL device extraction: sky130_fd_pr__nfet_01v8_lvt: "
                         "Expected two polygons"),
    ("ring_in_ring_wrong_net", "FAIL NMOS gates at (0.575, 0.000)-(0.925, 1.000) um: "
                               "ring tied to OUT instead of VSS "
                               "(ring at (-1.100, -1.300)-(2.600, 2.750) um)"),
]


@pytest.mark.parametrize("case, message", PLANTED, ids=[case for case, _ in PLANTED])
def test_planted_case_fails(case, message, tmp_path):
    status, output = run_case(case, tmp_path)
    assert status == 1, output
    faults = fault_lines(output)
    assert len(faults) == 1, output
    assert faults[0].startswith(f"guard_ring: gr_{case}: {message}"), output
    assert output.strip().splitlines()[-1].endswith("devices checked, 1 fault")


# Take the inner of two p+ rings, VSS inside OUT here and OUT inside VSS among the planted cases
def test_inner_ring_of_two_decides(tmp_path):
    status, output = run_case("good_ring_in_ring", tmp_path)
    assert status == 0, output
    assert ("guard_ring: gr_good_ring_in_ring: ok NMOS gates at (0.575, 0.000)-(0.925, 1.000) um "
            "in closed p+ ring at (-1.100, -1.300)-(2.600, 2.750) um tied to VSS") in output


def test_schematic_bulk_gives_expected_net(tmp_path):
    status, output = run_deck(build("good", tmp_path), "--netlist", netlist("good_nmos_bulk_gnd"))
    assert status == 1, output
    assert len(fault_lines(output)) == 1, output
    assert "ring tied to VSS instead of GND" in output


@pytest.mark.parametrize("name", ["good_capacitor", "good_nested"])
def test_skipped_capacitors_and_nested_subcircuits_pass(name, tmp_path):
    status, output = run_deck(build("good", tmp_path), "--netlist", netlist(name))
    assert status == 0, output
    assert fault_lines(output) == []


# Schematic W of the 1 um NMOS against the 0.1 % tolerance
WIDTHS = [
    ("good_nmos_w0p9995", 0),
    ("good_nmos_m2", 0),
    ("good_nmos_w1p0005", 0),
    ("good_nmos_w0p9985", 1),
    ("good_nmos_w1p0015", 1),
]


@pytest.mark.parametrize("name, expected", WIDTHS, ids=[name for name, _ in WIDTHS])
def test_width_tolerance(name, expected, tmp_path):
    status, output = run_deck(build("good", tmp_path), "--netlist", netlist(name))
    assert status == expected, output
    if expected:
        assert "no schematic device matches the drawn sky130_fd_pr__nfet_01v8_lvt" in output


# Load the deck as a module
def load_deck():
    specification = importlib.util.spec_from_file_location("guard_ring", DECK)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# Totals of W and L against the 0.1 % tolerance, in both orders
SIZES = [
    ((1.0, 0.35), (1.0009, 0.35), True),
    ((1.0009, 0.35), (1.0, 0.35), True),
    ((1.0, 0.35), (1.0011, 0.35), False),
    ((1.0011, 0.35), (1.0, 0.35), False),
    ((1.0, 0.35), (1.0, 0.3504), False),
    ((1.0, 0.3504), (1.0, 0.35), False),
]


SIZE_IDS = ["width_inside", "width_inside_swapped", "width_past", "width_past_swapped",
            "length_past", "length_past_swapped"]


@pytest.mark.parametrize("drawn, schematic, expected", SIZES, ids=SIZE_IDS)
def test_paired_sizes_compare_within_tolerance(drawn, schematic, expected):
    deck = load_deck()
    drawn_fingers = [deck.Transistor("$1", "model", drawn[0] / 2, drawn[1], 1, 2, 3)] * 2
    schematic_device = [deck.Transistor("M1", "model", schematic[0], schematic[1],
                                        "D", "G", "S", "VSS")]
    assert deck.same_size(drawn_fingers, schematic_device) is expected


# Schematics that leave a device without a partner
UNPAIRED = [
    ("good_extra_device", "matches no drawn device"),
    ("good_no_pmos", "FAIL PMOS gates at (6.575, 0.000)-(6.925, 1.000) um: no schematic "
                     "device matches the drawn sky130_fd_pr__pfet_01v8_lvt"),
]


@pytest.mark.parametrize("name, message", UNPAIRED, ids=[name for name, _ in UNPAIRED])
def test_unpaired_device_fails(name, message, tmp_path):
    status, output = run_deck(build("good", tmp_path), "--netlist", netlist(name))
    assert status == 1, output
    assert message in output
    assert "do not match subcircuit gr_good" in output
    assert "so the ring net can't be checked" in output


# Netlists the deck must refuse
REFUSED = [
    ("absent", "not found"),
    ("garbled", "does not read"),
    ("good_other_subcircuit", "subcircuit gr_good not found"),
    ("good_standard_nmos", "no model the rule knows"),
    ("good_unknown_subcircuit", "XBUF calls BUFFER"),
    ("good_resistor", "R1 (no model) is no device the rule knows"),
    ("good_three_nets", "has 3 nets instead of d g s b"),
    ("good_nmos_m2_mult3", "has m=2 and mult=3, which must be equal"),
    ("good_nmos_mult_only", "has m=1 and mult=2, which must be equal"),
]


@pytest.mark.parametrize("name, message", REFUSED, ids=[name for name, _ in REFUSED])
def test_refused_netlist_fails(name, message, tmp_path):
    status, output = run_deck(build("good", tmp_path), "--netlist", netlist(name))
    assert status == 1, output
    assert output.startswith("guard_ring: FAIL: "), output
    assert message in output


def test_missing_netlist_option_fails(tmp_path):
    status, output = run_deck(build("good", tmp_path))
    assert status != 0, output
    assert "--netlist" in output


def test_no_transistor_fails(tmp_path):
    status, output = run_case("no_transistor", tmp_path)
    assert status == 1, output
    assert "no transistor" in output


def test_missing_top_cell_fails(tmp_path):
    status, output = run_deck(build("good", tmp_path), "--top", "absent_cell",
                              "--netlist", netlist("good"))
    assert status == 1, output
    assert "top cell absent_cell not found" in output


def test_missing_gds_fails(tmp_path):
    status, output = run_deck(tmp_path / "absent.gds", "--netlist", netlist("good"))
    assert status == 1, output
    assert "not found" in output


def test_garbage_gds_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    status, output = run_deck(path, "--netlist", netlist("good"))
    assert status == 1, output
    assert "does not read" in output


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    status, output = run_deck(path, "--netlist", netlist("good"))
    assert status == 1, output
    assert "FAIL" in output
