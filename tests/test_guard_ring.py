# -----------------------------------------------------------------------------
# test_guard_ring.py   Drawn cases and built cells through guard_ring
# -----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
SCRIPT       = PROJECT_ROOT / "checks" / "guard_ring.py"
DRAW         = Path(__file__).resolve().parent / "draw_rectangles.py"
BUILT_GDS    = PROJECT_ROOT / "build" / "gds"
LISMA        = PROJECT_ROOT / "target" / "release" / "lisma"

# A backstop only: each run takes well under a second.
TIMEOUT_S    = 120

RINGED       = "device 1 nmos at (1.500, 1.210) um"
OUTSIDE      = "device 1 nmos at (4.000, 1.210) um"
SECOND       = "device 2 nmos at (4.000, 1.210) um"


# ---- Runs -------------------------------------------------------------------

@pytest.fixture(scope="session")
def klayout_python():
    """An interpreter with the klayout module, or a failed test."""
    python = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("neither KLAYOUT_PYTHON nor PYTHON_EXE names an interpreter")
    probe = run([python, "-c", "import klayout.db"])
    if probe.returncode != 0:
        pytest.fail(f"{python} cannot import klayout.db: {probe.stderr}")
    return python


def run(command):
    """One subprocess, where running past the backstop is a failure."""
    try:
        return subprocess.run([str(part) for part in command],
                              capture_output=True, text=True,
                              timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command} ran past {TIMEOUT_S} s")


def draw(python, case, folder):
    """Draw tests/cases/guard_ring_CASE.txt into a GDS in the run folder."""
    gds  = folder / f"{case}.gds"
    done = run([python, DRAW, CASES / f"guard_ring_{case}.txt", gds])
    assert done.returncode == 0, done.stderr
    return gds


def device_lines(stdout):
    return [line for line in stdout.splitlines()
            if line.startswith(("PASS device", "FAIL device"))]


# ---- Drawn cases ------------------------------------------------------------

@pytest.mark.parametrize("case, code, lines", [
    ("nmos_closed",       0, [f"PASS {RINGED}: P+ ring closed, tied to VSS"]),
    ("nmos_tap_gap",      1, [f"FAIL {RINGED}: ring open in tap"]),
    ("nmos_li1_gap",      1, [f"FAIL {RINGED}: ring open in li1"]),
    ("nmos_n_ring",       1, [f"FAIL {RINGED}: no P+ ring; "
                              "an N+ ring surrounds it"]),
    ("nmos_outside",      1, [f"FAIL {OUTSIDE}: no ring"]),
    ("nmos_untied",       1, [f"FAIL {RINGED}: P+ ring not tied to VSS "
                              "through li1, metal and vias"]),
    ("nmos_no_top_licon", 1, [f"FAIL {RINGED}: ring not joined by licon1 "
                              "on the top side"]),
    ("pmos_tied_s",       0, ["PASS device 1 pmos at (1.500, 1.210) um: "
                              "N+ ring closed, tied to S"]),
    ("two_devices_unringed_first", 1,
     [f"PASS {RINGED}: P+ ring closed, tied to VSS", f"FAIL {SECOND}: no ring"]),
    ("two_devices_unringed_last",  1,
     [f"PASS {RINGED}: P+ ring closed, tied to VSS", f"FAIL {SECOND}: no ring"]),
    # two rings round one device: the finding that got furthest is reported,
    # whichever ring is drawn first
    ("nested_inner_first", 1, [f"FAIL {RINGED}: P+ ring not tied to VSS "
                               "through li1, metal and vias"]),
    ("nested_outer_first", 1, [f"FAIL {RINGED}: P+ ring not tied to VSS "
                               "through li1, metal and vias"]),
])
def test_drawn_case(klayout_python, tmp_path, case, code, lines):
    gds  = draw(klayout_python, case, tmp_path)
    done = run([klayout_python, SCRIPT, gds])
    assert done.returncode == code, done.stdout + done.stderr
    assert device_lines(done.stdout) == lines
    failed  = sum(line.startswith("FAIL") for line in lines)
    verdict = (f"guard_ring FAIL: {failed} of {len(lines)} devices" if failed
               else f"guard_ring PASS: {len(lines)} devices in 1 files")
    assert done.stdout.splitlines()[-1] == verdict


# ---- Errors -----------------------------------------------------------------

def test_missing_file_is_an_error(klayout_python, tmp_path):
    done = run([klayout_python, SCRIPT, tmp_path / "missing.gds"])
    assert done.returncode == 2
    assert "guard_ring ERROR: GDS" in done.stderr
    assert "does not exist" in done.stderr
    assert "PASS" not in done.stdout


def test_garbled_file_is_an_error(klayout_python, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("65/20 1000 1000 2000 1420\n")
    done = run([klayout_python, SCRIPT, garbled])
    assert done.returncode == 2
    assert "is not a GDS stream" in done.stderr
    assert "PASS" not in done.stdout


def test_no_device_is_an_error(klayout_python, tmp_path):
    gds  = draw(klayout_python, "no_device", tmp_path)
    done = run([klayout_python, SCRIPT, gds])
    assert done.returncode == 2
    assert "holds no MOS device (diff under poly)" in done.stderr
    assert "PASS" not in done.stdout


def test_missing_layer_map_is_an_error(klayout_python, tmp_path):
    gds  = draw(klayout_python, "nmos_closed", tmp_path)
    done = run([klayout_python, SCRIPT, "--layers", tmp_path / "missing.lyp",
                gds])
    assert done.returncode == 2
    assert "guard_ring ERROR: layer map" in done.stderr
    assert "does not exist" in done.stderr
    assert "PASS" not in done.stdout


def test_missing_layer_name_is_an_error(klayout_python, tmp_path):
    gds       = draw(klayout_python, "nmos_closed", tmp_path)
    layer_map = tmp_path / "partial.lyp"
    layer_map.write_text("<layer-properties><properties>"
                         "<name>diff.drawing - 65/20</name>"
                         "</properties></layer-properties>\n")
    done = run([klayout_python, SCRIPT, "--layers", layer_map, gds])
    assert done.returncode == 2
    assert "has no entry for tap.drawing" in done.stderr
    assert "PASS" not in done.stdout


# ---- Built cells ------------------------------------------------------------

# The check judges MOS devices, so the capacitor arrays, which hold none, are
# left out by their primitive as `make check` leaves them out.

def built_mos_cells():
    listed = run([LISMA, "list", "--cells", PROJECT_ROOT / "cells.toml"])
    assert listed.returncode == 0, listed.stderr
    rows = [line.split() for line in listed.stdout.splitlines()]
    assert rows and all(len(row) == 2 for row in rows), listed.stdout
    return [BUILT_GDS / f"{name}.gds" for name, primitive in rows
            if primitive != "caparray"]


def test_built_cells_pass(klayout_python):
    cells = built_mos_cells()
    missing = [cell for cell in cells if not cell.is_file()]
    assert cells and not missing, f"missing GDS {missing}; run make cells first"
    done = run([klayout_python, SCRIPT, *cells])
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].startswith("guard_ring PASS: ")
    assert "FAIL" not in done.stdout
