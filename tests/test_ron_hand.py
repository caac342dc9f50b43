# -----------------------------------------------------------------------------
# test_ron_hand.py   Judging, inputs and one operating point of ron_hand
# -----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
SCRIPT       = PROJECT_ROOT / "checks" / "ron_hand.py"
NETLIST      = CASES / "switch_boost_device.spice"

sys.path.insert(0, str(SCRIPT.parent))
import ron_hand  # noqa: E402


def report(tmp_path, figures):
    """A report.json with the given figures section."""
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": figures}))
    return path


# ---- Judging ----------------------------------------------------------------

def test_equal_figures_pass():
    verdict = ron_hand.judge(10.0, 8.0, 2.0, 20)
    assert verdict.passed
    assert verdict.lines[-1] == "ron_hand PASS"


@pytest.mark.parametrize("bench, passed", [
    (11.99, True),
    (12.01, False),
    ( 8.01, True),
    ( 7.99, False),
])
def test_tolerance_edges(bench, passed):
    assert ron_hand.judge(bench, 8.0, 2.0, 20).passed is passed


def test_doubled_and_halved_resistance_fail():
    assert not ron_hand.judge(20.0, 8.0, 2.0, 20).passed
    assert not ron_hand.judge(5.0, 8.0, 2.0, 20).passed


def test_current_against_the_drive_fails():
    # drain and source swapped in the bench reads a negative resistance
    assert not ron_hand.judge(-10.0, 8.0, 2.0, 20).passed


@pytest.mark.parametrize("channel, contact", [
    (0.0,          2.0),
    (-1.0,         2.0),
    (float("nan"), 2.0),
    (8.0,         -0.1),
])
def test_bad_hand_values_are_errors(channel, contact):
    with pytest.raises(ron_hand.CheckError):
        ron_hand.judge(10.0, channel, contact, 20)


# ---- Report -----------------------------------------------------------------

def test_bench_figure_is_read(tmp_path):
    path = report(tmp_path, {ron_hand.FIGURE: 12.5, "switch_boost.area_um2": 300.0})
    assert ron_hand.read_bench_figure(path, ron_hand.FIGURE) == 12.5


@pytest.mark.parametrize("figures, message", [
    ({},                                   "has no figure"),
    ({"spec.switch_ron_ohm": 12.5},        "has no figure"),
    ({"spec.switch_ron": "12.5 ohm"},      "not a number"),
    ({"spec.switch_ron": True},            "not a number"),
])
def test_bad_report_figures_are_errors(tmp_path, figures, message):
    path = report(tmp_path, figures)
    with pytest.raises(ron_hand.CheckError, match=message):
        ron_hand.read_bench_figure(path, ron_hand.FIGURE)


def test_garbled_or_missing_report_is_an_error(tmp_path):
    garbled = tmp_path / "report.json"
    garbled.write_text('{"figures": {"spec.switch_ron": 12.5')
    with pytest.raises(ron_hand.CheckError, match="not JSON"):
        ron_hand.read_bench_figure(garbled, ron_hand.FIGURE)
    with pytest.raises(ron_hand.CheckError, match="does not exist"):
        ron_hand.read_bench_figure(tmp_path / "none.json", ron_hand.FIGURE)


# ---- Netlist ----------------------------------------------------------------

def test_device_line_is_found():
    fields = ron_hand.read_device(NETLIST, "M1")
    assert fields[5] == "sky130_fd_pr__nfet_01v8_lvt"


def test_missing_or_doubled_device_is_an_error(tmp_path):
    with pytest.raises(ron_hand.CheckError, match="0 lines"):
        ron_hand.read_device(NETLIST, "M7")
    doubled = tmp_path / "doubled.spice"
    line = [l for l in NETLIST.read_text().splitlines() if l.startswith("XM1 ")][0]
    doubled.write_text(NETLIST.read_text().replace(line, line + "\n" + line))
    with pytest.raises(ron_hand.CheckError, match="2 lines"):
        ron_hand.read_device(doubled, "M1")


def test_pmos_device_is_an_error(tmp_path):
    pmos = tmp_path / "pmos.spice"
    pmos.write_text(NETLIST.read_text().replace("nfet_01v8_lvt", "pfet_01v8"))
    with pytest.raises(ron_hand.CheckError, match="not a kit NMOS"):
        ron_hand.read_device(pmos, "M1")


# ---- Contacts ---------------------------------------------------------------

def test_contact_resistance_of_the_boost_switch():
    # 5 um fingers hold 14 licons a column; 13 drain and 14 source columns
    fields   = ron_hand.read_device(NETLIST, "M1")
    expected = 185.0 / (14 * 13) + 185.0 / (14 * 14)
    assert ron_hand.contact_resistance(fields) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("replace, message", [
    (("nf=26 ", "nf=27 "), "not an even finger count"),
    (("W=130 ", "W=6 "),   "holds no licon"),
    (("W=130 ", "W=x "),   "no numeric W"),
])
def test_bad_device_parameters_are_errors(replace, message):
    line   = [l for l in NETLIST.read_text().splitlines() if l.startswith("XM1 ")][0]
    fields = line.replace(*replace).split()
    with pytest.raises(ron_hand.CheckError, match=message):
        ron_hand.contact_resistance(fields)


# ---- Operating point --------------------------------------------------------

# In deep triode the channel conductance scales with the total width, so the
# same device at twice the width and finger count must read half the
# resistance. A lost factor of fingers or a wrong current sign shows here.

def test_channel_resistance_halves_with_twice_the_width(tmp_path):
    single = ron_hand.channel_resistance(NETLIST, "M1")
    double = tmp_path / "double.spice"
    double.write_text(NETLIST.read_text().replace("W=130 ", "W=260 ").replace("nf=26 ", "nf=52 "))
    assert 1.0 < single < 100.0
    assert ron_hand.channel_resistance(double, "M1") == pytest.approx(single / 2, rel=0.02)


def test_command_line_compares_with_the_report(tmp_path, capsys):
    hand    = (ron_hand.channel_resistance(NETLIST, "M1")
               + ron_hand.contact_resistance(ron_hand.read_device(NETLIST, "M1")))
    key     = ron_hand.FIGURE
    passing = report(tmp_path, {key: hand * 1.1})
    assert ron_hand.main([str(passing), str(NETLIST)]) == ron_hand.EXIT_PASS
    failing = report(tmp_path, {key: hand * 2.0})
    assert ron_hand.main([str(failing), str(NETLIST)]) == ron_hand.EXIT_FAIL
    assert capsys.readouterr().out.splitlines()[-1] == "ron_hand FAIL"
