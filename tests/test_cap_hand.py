# -----------------------------------------------------------------------------
# test_cap_hand.py   Judging, inputs and one AC run of cap_hand
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
SCRIPT       = PROJECT_ROOT / "checks" / "cap_hand.py"

sys.path.insert(0, str(SCRIPT.parent))
import cap_hand  # noqa: E402

# 10 um square unit: 2.00 fF/um2 x 100 um2 + 0.19 fF/um x 40 um
UNIT_FF = 207.6


# ---- Judging ----------------------------------------------------------------

def test_equal_figures_pass():
    verdict = cap_hand.judge({"TOP": 100.0}, {"TOP": 100.0}, 10)
    assert verdict.passed
    assert verdict.lines[-1] == "cap_hand PASS"


@pytest.mark.parametrize("simulated, passed", [
    (109.99, True),
    (110.01, False),
    ( 90.01, True),
    ( 89.99, False),
])
def test_tolerance_edges(simulated, passed):
    assert cap_hand.judge({"A": 100.0}, {"A": simulated}, 10).passed is passed


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_group_is_named_in_either_order(order):
    simulated = {"A": 112.0, "B": 101.0}
    reported  = {group: 100.0 for group in order}
    verdict   = cap_hand.judge(reported, simulated, 10)
    assert not verdict.passed
    assert verdict.lines[-2].startswith("worst group A, error +12.00 %")


def test_small_error_does_not_hide_a_large_one():
    verdict = cap_hand.judge({"A": 100.0, "B": 100.0},
                             {"A": 101.0, "B": 85.0}, 10)
    assert not verdict.passed
    assert "worst group B" in verdict.lines[-2]


def test_missing_group_is_an_error():
    with pytest.raises(cap_hand.CheckError, match="groups differ"):
        cap_hand.judge({"A": 100.0, "B": 100.0}, {"A": 100.0}, 10)


def test_non_positive_report_is_an_error():
    with pytest.raises(cap_hand.CheckError, match="reported capacitance"):
        cap_hand.judge({"A": 0.0}, {"A": 100.0}, 10)


# ---- Inputs -----------------------------------------------------------------

def test_report_case_parses():
    assert cap_hand.read_report(CASES / "cap_unit_report.txt") == {"TOP": UNIT_FF}


def test_garbled_report_is_an_error(tmp_path):
    report = tmp_path / "garbled.txt"
    report.write_text("cell cap_unit\ncapacitance_fF.TOP 207.6 fF extra\n")
    with pytest.raises(cap_hand.CheckError, match="garbled"):
        cap_hand.read_report(report)


def test_report_without_figures_is_an_error(tmp_path):
    report = tmp_path / "empty.txt"
    report.write_text("cell cap_unit\nshapes 12\n")
    with pytest.raises(cap_hand.CheckError, match="holds no capacitance"):
        cap_hand.read_report(report)


def test_missing_files_are_errors(tmp_path, capsys):
    code = cap_hand.main([str(tmp_path / "none.txt"), str(CASES / "cap_unit.spice")])
    assert code == cap_hand.EXIT_ERROR
    code = cap_hand.main([str(CASES / "cap_unit_report.txt"), str(tmp_path / "none.spice")])
    assert code == cap_hand.EXIT_ERROR
    assert "does not exist" in capsys.readouterr().err


def test_group_without_port_is_an_error(tmp_path):
    with pytest.raises(cap_hand.CheckError, match="no port for group"):
        cap_hand.simulate(CASES / "cap_unit.spice", ["A"])


# ---- One AC run -------------------------------------------------------------

# The kit model of one 10 um unit against its area and perimeter formula: the
# AC run and the hand value must agree closely, so a wrong sign, a factor of
# 2 pi or a lost 1e15 is caught.

def test_ac_run_matches_the_unit_formula():
    simulated = cap_hand.simulate(CASES / "cap_unit.spice", ["TOP"])
    assert simulated["TOP"] == pytest.approx(UNIT_FF, rel=0.02)


def test_command_line_passes_on_the_unit(capsys):
    code = cap_hand.main([str(CASES / "cap_unit_report.txt"), str(CASES / "cap_unit.spice")])
    assert code == cap_hand.EXIT_PASS
    assert capsys.readouterr().out.splitlines()[-1] == "cap_hand PASS"
