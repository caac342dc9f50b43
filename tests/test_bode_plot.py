# -----------------------------------------------------------------------------
# test_bode_plot.py   Figures, inputs and SVG of the Bode plot script
# -----------------------------------------------------------------------------

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
SCRIPT       = PROJECT_ROOT / "doc" / "bode_plot.py"

sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bode_plot  # noqa: E402
import two_pole_loop  # noqa: E402

# Tolerances of the two-pole case against its closed form. The file holds 100
# points a decade, and linear interpolation between them errs by about 6e-5
# in frequency and 2e-3 deg in phase.
UNITY_RELATIVE = 2e-4
MARGIN_DEG     = 0.01
GAIN_DB        = 1e-6

SVG_LIMIT      = 60_000


def figures(case):
    """Figures of tests/cases/bode_CASE.txt."""
    return bode_plot.figures(bode_plot.read_curve(CASES / f"bode_{case}.txt"))


def plot(tmp_path, *inputs, command="make bode", cell=None):
    """Exit code of the command line and the SVG path it was given."""
    out  = tmp_path / "plot.svg"
    argv = ["--command", command, "--out", str(out)]
    argv += ["--cell", cell] if cell else []
    argv += [f"{corner}={CASES / f'bode_{case}.txt'}" for corner, case in inputs]
    return bode_plot.main(argv), out


# ---- Two-pole loop ----------------------------------------------------------

def test_two_pole_case_is_the_generators():
    text = (CASES / "bode_two_pole.txt").read_text(encoding="ascii")
    assert text == two_pole_loop.case_text()


def test_two_pole_figures_match_the_closed_form():
    hand  = two_pole_loop.hand_figures()
    found = figures("two_pole")
    # The hand figures of the chosen poles: 9.1018 MHz and 65.536 deg.
    assert hand.unity_hz == pytest.approx(9.101797e6, rel=1e-6)
    assert hand.margin_deg == pytest.approx(65.5365, abs=1e-4)
    assert found.gain_db == pytest.approx(hand.gain_db, abs=GAIN_DB)
    assert found.unity_hz == pytest.approx(hand.unity_hz, rel=UNITY_RELATIVE)
    assert found.margin_deg == pytest.approx(hand.margin_deg, abs=MARGIN_DEG)


def test_interpolation_is_linear_in_frequency():
    found = figures("interpolation")
    assert found.gain_db == 40.0
    assert found.unity_hz == pytest.approx(1.5e6, rel=1e-12)
    assert found.phase_deg == pytest.approx(-120.0, abs=1e-9)
    assert found.margin_deg == pytest.approx(60.0, abs=1e-9)


# ---- 0 dB edge --------------------------------------------------------------

def test_loop_just_past_0_db_crosses():
    found = figures("edge_crossing")
    # Halfway in dB from 1 MHz at +0.001 dB to 1 GHz at -0.001 dB
    assert found.unity_hz == pytest.approx(1e6 + 0.5 * (1e9 - 1e6), rel=1e-12)
    assert found.margin_deg == pytest.approx(180.0 - 110.0, abs=1e-9)


def test_loop_just_short_of_0_db_fails():
    with pytest.raises(bode_plot.CheckError, match="never falls through 0 dB"):
        figures("edge_no_crossing")


@pytest.mark.parametrize("case, margin", [
    ("two_falls_60_first", 60.0),
    ("two_falls_40_first", 40.0),
])
def test_first_fall_is_the_crossing_in_either_order(case, margin):
    found = figures(case)
    assert found.unity_hz == pytest.approx(1.5e3, rel=1e-12)
    assert found.margin_deg == pytest.approx(margin, abs=1e-9)


def test_positive_feedback_at_dc_fails():
    with pytest.raises(bode_plot.CheckError, match="no negative feedback"):
        figures("positive_feedback")


# ---- Refused inputs ---------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("garbled",               r"line 5: field '-14x.0' is no number"),
    ("short_line",            r"line 4: .* has 2 fields, not 3"),
    ("empty",                 r"is empty"),
    ("nan",                   r"line 4: value 'nan' is not finite"),
    ("frequency_repeated",    r"line 5: frequency 1e\+06 Hz does not increase on 1e\+06 Hz"),
    ("frequency_decreasing",  r"line 5: frequency 1e\+06 Hz does not increase on 2e\+06 Hz"),
    ("header_four_columns",   r"header .* is not frequency loop_db loop_phase"),
])
def test_refused_file_fails(case, message):
    with pytest.raises(bode_plot.CheckError, match=message):
        bode_plot.read_curve(CASES / f"bode_{case}.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(bode_plot.CheckError, match="does not exist"):
        bode_plot.read_curve(tmp_path / "none.txt")


@pytest.mark.parametrize("value", ["inf", "-inf", "-nan", "1e999"])
def test_other_non_finite_values_fail(tmp_path, value):
    path = tmp_path / "loop_gain.txt"
    path.write_text(f"frequency loop_db loop_phase\n1 40 -10\n1e6 {value} -100\n")
    with pytest.raises(bode_plot.CheckError, match="not finite"):
        bode_plot.read_curve(path)


@pytest.mark.parametrize("first, last", [(0.09, 1e9), (0.1, 1.1e9)])
def test_frequency_outside_the_axis_fails(tmp_path, first, last):
    path = tmp_path / "loop_gain.txt"
    path.write_text(f"frequency loop_db loop_phase\n{first} 40 -10\n{last} -40 -170\n")
    with pytest.raises(bode_plot.CheckError, match="outside the plot's"):
        bode_plot.read_curve(path)


def test_single_data_line_fails(tmp_path):
    path = tmp_path / "loop_gain.txt"
    path.write_text("frequency loop_db loop_phase\n1 40 -10\n")
    with pytest.raises(bode_plot.CheckError, match="holds 1 data lines"):
        bode_plot.read_curve(path)


# ---- Decimation -------------------------------------------------------------

def test_decimation_keeps_about_200_points_with_both_ends():
    curve = bode_plot.read_curve(CASES / "bode_two_pole.txt")
    drawn = bode_plot.decimated(curve)
    assert len(drawn.frequency_hz) == 201
    assert drawn.frequency_hz[0] == curve.frequency_hz[0]
    assert drawn.frequency_hz[-1] == curve.frequency_hz[-1]


def test_short_curve_is_drawn_whole():
    curve = bode_plot.read_curve(CASES / "bode_two_falls_60_first.txt")
    assert bode_plot.decimated(curve) == curve


# ---- Command line -----------------------------------------------------------

def test_plot_of_two_corners(tmp_path, capsys):
    code, out = plot(tmp_path, ("tt", "two_pole"), ("ff_cold", "interpolation"))
    assert code == bode_plot.EXIT_PASS
    text = out.read_text(encoding="utf-8")
    assert len(text.encode("utf-8")) < SVG_LIMIT
    root = ElementTree.fromstring(text.encode("utf-8"))
    assert root.tag == "{http://www.w3.org/2000/svg}svg"

    # Provenance comment
    comment = re.search(r"<!-- (.*?) -->", text).group(1)
    assert "Generated by doc/bode_plot.py" in comment
    assert "Command: make bode." in comment
    assert re.search(r"Commit of the run: [0-9a-f]{7}", comment)

    # Curves, two a corner, and the legend
    polylines = root.findall("{http://www.w3.org/2000/svg}polyline")
    assert len(polylines) == 4
    assert [len(p.get("points").split()) for p in polylines] == [201, 201, 4, 4]
    legend = " ".join(t.text for t in root.iter("{http://www.w3.org/2000/svg}text"))
    assert "tt: DC gain 80.00 dB, unity crossing 9.102 MHz, phase margin 65.54 deg" in legend
    assert "ff_cold: DC gain 40.00 dB, unity crossing 1.500 MHz, phase margin 60.00 deg" in legend
    assert "0 dB" in legend and "-125 deg = -180 + 55 deg margin" in legend

    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "ff_cold gain_db = 40.0000, ugbw_mhz = 1.50000, pm_deg = 60.0000"


@pytest.mark.parametrize("cell, title", [
    (None,         "Loop gain of the extracted miller_amp, unity-gain follower, 2 pF load"),
    ("folded_amp", "Loop gain of the extracted folded_amp, unity-gain follower, 2 pF load"),
])
def test_title_names_the_amplifier(tmp_path, cell, title):
    code, out = plot(tmp_path, ("tt", "two_pole"), cell=cell)
    assert code == bode_plot.EXIT_PASS
    root  = ElementTree.fromstring(out.read_bytes())
    texts = [t.text for t in root.iter("{http://www.w3.org/2000/svg}text")]
    assert texts[0] == title


@pytest.mark.parametrize("case", ["edge_no_crossing", "garbled", "empty", "nan"])
def test_refused_input_writes_no_svg(tmp_path, capsys, case):
    code, out = plot(tmp_path, ("tt", "two_pole"), ("ff_cold", case))
    assert code == bode_plot.EXIT_ERROR
    assert not out.exists()
    assert capsys.readouterr().err.startswith("bode_plot error: ")


def test_missing_input_writes_no_svg(tmp_path, capsys):
    out  = tmp_path / "plot.svg"
    code = bode_plot.main(["--command", "make bode", "--out", str(out),
                           f"tt={tmp_path / 'none.txt'}"])
    assert code == bode_plot.EXIT_ERROR
    assert not out.exists()
    assert "does not exist" in capsys.readouterr().err


def test_corner_given_twice_fails(tmp_path, capsys):
    code, _ = plot(tmp_path, ("tt", "two_pole"), ("tt", "interpolation"))
    assert code == bode_plot.EXIT_ERROR
    assert "given twice" in capsys.readouterr().err


def test_input_without_corner_fails(tmp_path):
    code = bode_plot.main(["--command", "make bode", "--out", str(tmp_path / "p.svg"),
                           str(CASES / "bode_two_pole.txt")])
    assert code == bode_plot.EXIT_ERROR


def test_command_with_double_hyphen_fails(tmp_path, capsys):
    code, out = plot(tmp_path, ("tt", "two_pole"), command="signoff sim --corner tt")
    assert code == bode_plot.EXIT_ERROR
    assert not out.exists()
    assert "XML comment" in capsys.readouterr().err
