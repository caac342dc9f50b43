# -----------------------------------------------------------------------------
# test_mirror_ratio.py   Judging, parsing and one run of mirror_ratio
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
SCRIPT       = PROJECT_ROOT / "checks" / "mirror_ratio.py"
NETLIST      = PROJECT_ROOT / "build" / "spice" / "mirror_p_bias.spice"

sys.path.insert(0, str(SCRIPT.parent))
import mirror_ratio  # noqa: E402

REFERENCE = 5e-6
RATIOS    = [1, 2, 12]
VECTORS   = ["v(in)", "i(vsense)", "i(vhold_out1)", "i(vhold_out2)"]


def currents(*errors_percent):
    """Output currents off the 1:2:12 ratios by the given percentages."""
    return [REFERENCE * ratio * (1 + error / 100)
            for ratio, error in zip(RATIOS[1:], errors_percent)]


# ---- Judging ----------------------------------------------------------------

def test_exact_ratios_pass():
    verdict = mirror_ratio.judge(currents(0, 0), REFERENCE, RATIOS, 5)
    assert verdict.passed
    assert verdict.lines[0] == "OUT1 ratio = 2.0000 (expected 2, error +0.00 %)"
    assert verdict.lines[-1] == "mirror_ratio PASS"


@pytest.mark.parametrize("error, passed", [
    ( 4.9, True),
    (-4.9, True),
    ( 5.1, False),
    (-5.1, False),
])
def test_limit_both_signs(error, passed):
    verdict = mirror_ratio.judge(currents(error, error), REFERENCE, RATIOS, 5)
    assert verdict.passed is passed
    assert verdict.lines[-1] == ("mirror_ratio PASS" if passed
                                 else "mirror_ratio FAIL")


@pytest.mark.parametrize("errors", [(8.0, 0.0), (0.0, 8.0),
                                    (-8.0, 0.0), (0.0, -8.0)])
def test_one_bad_output_fails(errors):
    verdict = mirror_ratio.judge(currents(*errors), REFERENCE, RATIOS, 5)
    assert not verdict.passed
    assert verdict.lines[-1] == "mirror_ratio FAIL"


def test_output_count_mismatch_is_an_error():
    with pytest.raises(mirror_ratio.MirrorRatioError):
        mirror_ratio.judge(currents(0), REFERENCE, RATIOS, 5)


def test_dead_reference_is_an_error():
    with pytest.raises(mirror_ratio.MirrorRatioError):
        mirror_ratio.judge(currents(0, 0), 0.0, RATIOS, 5)


# ---- Command line -----------------------------------------------------------

def test_missing_netlist_fails(capsys):
    code = mirror_ratio.main([str(CASES / "no_such_netlist.spice"),
                              "mirror_p_bias", "1,2,12"])
    assert code == mirror_ratio.EXIT_ERROR
    assert "does not exist" in capsys.readouterr().err


def test_bad_ratio_list_fails(capsys):
    code = mirror_ratio.main([str(NETLIST), "mirror_p_bias", "1,2,x"])
    assert code == mirror_ratio.EXIT_ERROR
    assert "not numbers" in capsys.readouterr().err


def test_missing_arguments_fail(capsys):
    code = mirror_ratio.main([str(NETLIST), "mirror_p_bias"])
    assert code == mirror_ratio.EXIT_ERROR
    assert "required: ratios" in capsys.readouterr().err


def test_help_names_the_arguments(capsys):
    assert mirror_ratio.main(["--help"]) == mirror_ratio.EXIT_PASS
    text = capsys.readouterr().out
    assert "tolerance" in text and "Exit 0 on PASS" in text


# ---- ngspice output ---------------------------------------------------------

# ngspice_mirror_p_bias_tt.out is the output of one tt run of this check;
# the _garbled copy has the OUT1 current split across two lines.

def test_captured_output_parses():
    text   = (CASES / "ngspice_mirror_p_bias_tt.out").read_text()
    values = mirror_ratio.parse_output(text, VECTORS)
    assert values["i(vsense)"] == pytest.approx(5e-6)


def test_garbled_output_fails():
    text = (CASES / "ngspice_mirror_p_bias_tt_garbled.out").read_text()
    with pytest.raises(mirror_ratio.MirrorRatioError, match="garbled"):
        mirror_ratio.parse_output(text, VECTORS)


def test_output_without_end_mark_fails():
    text = (CASES / "ngspice_mirror_p_bias_tt.out").read_text()
    text = text.replace(mirror_ratio.END_MARK, "")
    with pytest.raises(mirror_ratio.MirrorRatioError, match="marks"):
        mirror_ratio.parse_output(text, VECTORS)


def test_error_line_fails():
    with pytest.raises(mirror_ratio.MirrorRatioError, match="unknown subckt"):
        mirror_ratio.check_log("", "Error: unknown subckt: xmirror.xm2")


# ---- Simulation -------------------------------------------------------------

def test_built_mirror_passes():
    # Build
    if not NETLIST.is_file():
        subprocess.run(["cargo", "run", "-q", "--", "build"],
                       cwd=PROJECT_ROOT, check=True, timeout=600)

    # Check
    run = subprocess.run([sys.executable, str(SCRIPT), str(NETLIST),
                          "mirror_p_bias", "1,2,12"],
                         capture_output=True, text=True, timeout=400)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "mirror_ratio PASS"
    assert "OUT1 ratio = " in run.stdout
    assert "OUT2 ratio = " in run.stdout


# ---- Listed misses ----------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss: every output is held at "
                   "V(IN), so an output whose gate sits on its own drain "
                   "copies the reference and the check still passes")
def test_miswired_output_gate_fails(tmp_path):
    # Build
    if not NETLIST.is_file():
        subprocess.run(["cargo", "run", "-q", "--", "build"],
                       cwd=PROJECT_ROOT, check=True, timeout=600)

    # M2's gate moved from IN to its own drain
    text = NETLIST.read_text().replace("XM2 OUT1 IN VDD", "XM2 OUT1 OUT1 VDD")
    assert "XM2 OUT1 OUT1 VDD" in text
    miswired = tmp_path / "mirror_p_bias.spice"
    miswired.write_text(text)

    # Check
    run = subprocess.run([sys.executable, str(SCRIPT), str(miswired),
                          "mirror_p_bias", "1,2,12"],
                         capture_output=True, text=True, timeout=400)
    assert run.returncode == 1, run.stdout + run.stderr
