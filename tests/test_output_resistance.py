# -----------------------------------------------------------------------------
# test_output_resistance.py   Judging and inputs of output_resistance
# -----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path
from typing import Dict

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
SCRIPT       = PROJECT_ROOT / "checks" / "output_resistance.py"

sys.path.insert(0, str(SCRIPT.parent))
import output_resistance  # noqa: E402
from output_resistance import Resistance  # noqa: E402

# The .out cases are written for these tests in the form of the run.log that
# `signoff sim` leaves for a cascode bench. output_resistance_n_tt.out and
# output_resistance_p_tt.out hold the figures of one tt run of the benches on
# stand-in cells. The edge cases set one output 9.99 % or 10.01 % apart.
N_CELL   = "mirror_n_cascode"
P_CELL   = "mirror_p_cascode"
N_LOG    = "output_resistance_n_tt.out"
P_LOG    = "output_resistance_p_tt.out"


def project(tmp_path: Path, logs: Dict[str, Dict[str, str]]) -> Path:
    """Netlists and signoff sim logs laid out as the check reads them.

    logs maps a cell to its corners' case files; every cell has a netlist.
    """
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in (N_CELL, P_CELL):
        shutil.copyfile(CASES / f"output_resistance_{cell}.spice",
                        netlists / f"{cell}.spice")
    for cell, corners in logs.items():
        for corner, case in corners.items():
            log = output_resistance.run_log(tmp_path / "runs", cell, corner)
            log.parent.mkdir(parents=True)
            shutil.copyfile(CASES / case, log)
    return tmp_path


def arguments(root: Path, *cells: str, corners: str = "tt,ss_hot"):
    return ["--runs", str(root / "runs"), "--netlists", str(root / "netlists"),
            "--corners", corners, *cells]


def both_cells(n_ss_hot: str = N_LOG) -> Dict[str, Dict[str, str]]:
    return {N_CELL: {"tt": N_LOG, "ss_hot": n_ss_hot},
            P_CELL: {"tt": P_LOG, "ss_hot": P_LOG}}


# ---- Judging ----------------------------------------------------------------

@pytest.mark.parametrize("dc, ac, passed, order", [
    (10.0,   10.999, True,  "AC above DC"),
    (10.0,   11.001, False, "AC above DC"),
    (10.999, 10.0,   True,  "DC above AC"),
    (11.001, 10.0,   False, "DC above AC"),
    (10.0,   10.0,   True,  "AC equals DC"),
])
def test_tolerance_edges_in_both_orders(dc, ac, passed, order):
    verdict = output_resistance.judge([Resistance(N_CELL, "tt", "out1", dc, ac)], 10)
    assert verdict.passed is passed
    assert order in verdict.lines[0]
    assert verdict.lines[-1] == ("output_resistance PASS" if passed
                                 else "output_resistance FAIL")


@pytest.mark.parametrize("dc, ac", [
    (0.0,   10.0),
    (-10.0, 10.0),
    (10.0,  0.0),
    (-10.0, -10.0),
])
def test_non_positive_resistance_fails(dc, ac):
    verdict = output_resistance.judge([Resistance(N_CELL, "tt", "out1", dc, ac)], 10)
    assert not verdict.passed
    assert "not positive" in verdict.lines[0]


@pytest.mark.parametrize("failing_first", [True, False])
def test_one_failing_output_fails_in_either_place(failing_first):
    good    = Resistance(N_CELL, "tt", "out1", 10.0, 10.5)
    bad     = Resistance(N_CELL, "tt", "out2", 10.0, 12.0)
    items   = [bad, good] if failing_first else [good, bad]
    verdict = output_resistance.judge(items, 10)
    assert not verdict.passed
    assert [line.endswith("FAIL") for line in verdict.lines[:2]] == \
           [failing_first, not failing_first]


@pytest.mark.parametrize("items, tolerance", [
    ([],                                                      10),
    ([Resistance(N_CELL, "tt", "out1", float("nan"), 10.0)],  10),
    ([Resistance(N_CELL, "tt", "out1", 10.0, 10.0)],           0),
])
def test_bad_judging_inputs_are_errors(items, tolerance):
    with pytest.raises(output_resistance.CheckError):
        output_resistance.judge(items, tolerance)


# ---- Netlist ----------------------------------------------------------------

def test_outputs_come_from_the_ports():
    read = output_resistance.read_outputs
    assert read(CASES / "output_resistance_mirror_n_cascode.spice", N_CELL) == ["out1", "out2"]
    assert read(CASES / "output_resistance_mirror_p_cascode.spice", P_CELL) == ["out"]


def test_netlist_without_the_cell_or_its_outputs_is_an_error(tmp_path):
    netlist = CASES / "output_resistance_mirror_n_cascode.spice"
    with pytest.raises(output_resistance.CheckError, match="0 subcircuits"):
        output_resistance.read_outputs(netlist, P_CELL)
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(netlist.read_text().replace("OUT1 OUT2", "DRAIN1 DRAIN2"))
    with pytest.raises(output_resistance.CheckError, match="no port OUT"):
        output_resistance.read_outputs(renamed, N_CELL)


# ---- Command line -----------------------------------------------------------

def test_both_cells_pass(tmp_path, capsys):
    root = project(tmp_path, both_cells())
    code = output_resistance.main(arguments(root, N_CELL, P_CELL))
    lines = capsys.readouterr().out.splitlines()
    assert code == output_resistance.EXIT_PASS
    # two outputs and one output, at two corners each, then the verdict
    assert len(lines) == 7
    assert lines[-1] == "output_resistance PASS"


@pytest.mark.parametrize("case, code", [
    ("output_resistance_ac_above_inside.out", output_resistance.EXIT_PASS),
    ("output_resistance_ac_above_past.out",   output_resistance.EXIT_FAIL),
    ("output_resistance_dc_above_inside.out", output_resistance.EXIT_PASS),
    ("output_resistance_dc_above_past.out",   output_resistance.EXIT_FAIL),
    ("output_resistance_negative.out",        output_resistance.EXIT_FAIL),
])
def test_edge_cases_from_the_logs(tmp_path, capsys, case, code):
    root = project(tmp_path, both_cells(n_ss_hot=case))
    assert output_resistance.main(arguments(root, N_CELL, P_CELL)) == code
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == ("output_resistance PASS" if code == output_resistance.EXIT_PASS
                    else "output_resistance FAIL")


@pytest.mark.parametrize("case, message", [
    ("output_resistance_missing_figure.out", "lacks out2_rout_ac_mohm"),
    ("output_resistance_garbled.out",        "garbled"),
])
def test_missing_or_garbled_figure_is_an_error(tmp_path, capsys, case, message):
    root = project(tmp_path, both_cells(n_ss_hot=case))
    assert output_resistance.main(arguments(root, N_CELL, P_CELL)) == \
        output_resistance.EXIT_ERROR
    assert message in capsys.readouterr().err


def test_ngspice_error_line_is_an_error(tmp_path, capsys):
    root = project(tmp_path, both_cells())
    log  = output_resistance.run_log(root / "runs", P_CELL, "tt")
    log.write_text("Error: no such vector i(vout)\n" + log.read_text())
    assert output_resistance.main(arguments(root, N_CELL, P_CELL)) == \
        output_resistance.EXIT_ERROR
    assert "reported" in capsys.readouterr().err


@pytest.mark.parametrize("cells, corners, message", [
    ((N_CELL, "mirror_x_cascode"), "tt,ss_hot",        "does not exist"),
    ((N_CELL, P_CELL),             "tt,ss_hot,ff_cold", "ff_cold does not exist"),
    ((N_CELL, N_CELL),             "tt,ss_hot",        "named twice"),
    ((N_CELL,),                    "tt,,ss_hot",       "holds the name"),
])
def test_missing_cell_or_corner_is_an_error(tmp_path, capsys, cells, corners, message):
    root = project(tmp_path, both_cells())
    assert output_resistance.main(arguments(root, *cells, corners=corners)) == \
        output_resistance.EXIT_ERROR
    assert message in capsys.readouterr().err


def test_cell_without_runs_is_an_error(tmp_path, capsys):
    root = project(tmp_path, {N_CELL: {"tt": N_LOG, "ss_hot": N_LOG}})
    assert output_resistance.main(arguments(root, N_CELL, P_CELL)) == \
        output_resistance.EXIT_ERROR
    assert f"bench {P_CELL} at tt does not exist" in capsys.readouterr().err


def test_no_cell_is_a_usage_error(tmp_path):
    root = project(tmp_path, both_cells())
    assert output_resistance.main(arguments(root)) == output_resistance.EXIT_ERROR
