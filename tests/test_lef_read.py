# -----------------------------------------------------------------------------
# test_lef_read.py   OpenROAD reads the committed LEF views
# -----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
LEF_FOLDER   = PROJECT_ROOT / "lef"
SCRIPT       = PROJECT_ROOT / "checks" / "lef_read.py"

sys.path.insert(0, str(SCRIPT.parent))
import lef_read  # noqa: E402

TECH_LEF  = lef_read.default_tech_lef()
TECH_LINE = ("[INFO ODB-0227] LEF file: kit.tlef, created 14 layers, 25 vias")


def output(*masters, done=True):
    """OpenROAD output of one read that listed the given masters."""
    lines = [TECH_LINE, "[INFO ODB-0227] LEF file: a.lef, created 1 library cells"]
    lines += [f"{lef_read.MASTER_MARK} {m}" for m in masters]
    if done:
        lines.append(lef_read.DONE_MARK)
    return "\n".join(lines) + "\n"


# ---- Committed views --------------------------------------------------------

def test_every_committed_view_is_read():
    results = lef_read.read_all(lef_read.OPENROAD, TECH_LEF, LEF_FOLDER)
    names   = sorted(view.stem for view in LEF_FOLDER.glob("*.lef"))
    assert [r.name for r in results] == names
    for result in results:
        assert result.passed, f"{result.name}: {result.message}"


def test_command_line_passes_on_committed_views(capsys):
    assert lef_read.main([str(LEF_FOLDER)]) == lef_read.EXIT_PASS
    assert capsys.readouterr().out.splitlines()[-1] == "lef_read PASS"


# ---- Refused views ----------------------------------------------------------

# lef_macro_semicolon.lef is mirror_n_load's view as lef21 0.2.0 wrote it.

def test_macro_line_with_semicolon_fails():
    result = lef_read.read_one(lef_read.OPENROAD, TECH_LEF,
                               CASES / "lef_macro_semicolon.lef",
                               "mirror_n_load")
    assert not result.passed
    assert "LEFPARS" in result.message


def test_folder_with_refused_view_fails(tmp_path, capsys):
    shutil.copy(LEF_FOLDER / "mirror_p_bias.lef", tmp_path)
    shutil.copy(CASES / "lef_macro_semicolon.lef", tmp_path / "mirror_n_load.lef")
    assert lef_read.main([str(tmp_path)]) == lef_read.EXIT_FAIL
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[:2] == ["mirror_n_load", "FAIL"]
    assert lines[1].split()[:2] == ["mirror_p_bias", "PASS"]
    assert lines[-1] == "lef_read FAIL"


def test_macro_of_another_name_fails(tmp_path):
    view = tmp_path / "mirror_renamed.lef"
    shutil.copy(LEF_FOLDER / "mirror_n_load.lef", view)
    result = lef_read.read_one(lef_read.OPENROAD, TECH_LEF, view)
    assert not result.passed
    assert "no macro mirror_renamed created (found mirror_n_load)" in result.message


# ---- Judging ----------------------------------------------------------------

@pytest.mark.parametrize("masters", [("cell_a", "other"), ("other", "cell_a")])
def test_macro_found_in_either_order(masters):
    assert lef_read.judge(output(*masters), 0, "cell_a").passed


def test_refusal_wins_over_a_created_macro():
    text = output("cell_a").replace(
        TECH_LINE, TECH_LINE + "\n[ERROR ODB-0292] LEF data from a.lef is discarded")
    result = lef_read.judge(text, 1, "cell_a")
    assert not result.passed and "ODB-0292" in result.message


@pytest.mark.parametrize("text, return_code, message", [
    ("",                                      0, "technology LEF read"),
    ("garbled \x00 output\n",                 0, "technology LEF read"),
    (output("cell_a", done=False),            0, "ends before the master list"),
    (output("cell_a"),                        3, "exited with 3"),
])
def test_unreadable_output_is_an_error(text, return_code, message):
    with pytest.raises(lef_read.LefReadError, match=message):
        lef_read.judge(text, return_code, "cell_a")


# ---- Missing inputs ---------------------------------------------------------

def test_missing_openroad_is_an_error(tmp_path, capsys):
    code = lef_read.main([str(LEF_FOLDER), "--openroad",
                          str(tmp_path / "no_such_openroad")])
    assert code == lef_read.EXIT_ERROR
    assert "is not installed" in capsys.readouterr().err


def test_missing_technology_lef_is_an_error(tmp_path, capsys):
    code = lef_read.main([str(LEF_FOLDER), "--tech-lef",
                          str(tmp_path / "no_such.tlef")])
    assert code == lef_read.EXIT_ERROR
    assert "technology LEF" in capsys.readouterr().err


def test_empty_lef_folder_is_an_error(tmp_path, capsys):
    assert lef_read.main([str(tmp_path)]) == lef_read.EXIT_ERROR
    assert "holds no .lef file" in capsys.readouterr().err


def test_missing_lef_folder_is_an_error(tmp_path, capsys):
    assert lef_read.main([str(tmp_path / "none")]) == lef_read.EXIT_ERROR
    assert "does not exist" in capsys.readouterr().err
