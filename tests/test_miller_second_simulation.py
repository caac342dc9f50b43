# -----------------------------------------------------------------------------
# test_miller_second_simulation.py   Miller ac bench against open-loop runs
# -----------------------------------------------------------------------------

import hashlib
import math
import sys
from pathlib import Path
from typing import List, NamedTuple, Sequence, Tuple

import pytest

PROJECT_ROOT  = Path(__file__).resolve().parent.parent
CASES         = Path(__file__).resolve().parent / "cases"
CHECKS        = PROJECT_ROOT / "checks"
NETLIST       = PROJECT_ROOT / "build" / "xschem" / "miller_amp.spice"
BENCH         = PROJECT_ROOT / "benches" / "ac.sp"
BENCH_SHARED  = PROJECT_ROOT / "benches" / "ac.inc"
PROBE         = PROJECT_ROOT / "benches" / "loop_probe.inc"
OPEN_LOOP_AC  = CASES / "miller_open_loop_ac.sp"
OPEN_LOOP_DC  = CASES / "miller_open_loop_dc.sp"
RUN_ROOT      = PROJECT_ROOT / "build" / "checks" / "miller_second_simulation"

sys.path.insert(0, str(CHECKS))
import ngspice_batch  # noqa: E402
from check_command import CheckError  # noqa: E402

# ---- Settings ---------------------------------------------------------------

CORNER                   = "tt"
TEMPERATURE_C            = 27.0
VDD_V                    = 1.80
INP_V                    = 0.40

UNITY_TOLERANCE_PERCENT  = 3.0
MARGIN_TOLERANCE_DEG     = 2.0
GAIN_TOLERANCE_DB        = 0.5
HAND_TOLERANCE_PERCENT   = 30.0
PSRR_TOLERANCE_DB        = 1.0
CMRR_TOLERANCE_DB        = 1.0
OFFSET_TOLERANCE_MV      = 0.05

# Hand coefficients of one cap_mim_m3_1 unit, area and perimeter.
MIM_MODEL                = "sky130_fd_pr__cap_mim_m3_1"
MIM_AREA_FF_UM2          = 2.00
MIM_PERIMETER_FF_UM      = 0.19
COMPENSATION             = "XCc"

BENCH_FIGURES     = ["idd_ua", "offset_mv", "gain_db", "ugbw_mhz", "pm_deg",
                     "psrr_db", "cmrr_db"]
OPEN_LOOP_FIGURES = ["open_gm1_us", "open_gain_db", "open_unity_mhz",
                     "open_margin_deg", "open_differential_db", "open_common_db",
                     "open_supply_db"]
SWEEP_FILE        = "miller_offset_sweep.txt"
SWEEP_HEADER      = ["v-sweep", "v(out)"]
SWEEP_FIGURES     = ["open_sweep_points"]


# ---- Decks ------------------------------------------------------------------

def deck_text(deck: Path, netlist: Path, title: str) -> str:
    """The sign-off prologue at tt, then the deck's lines after its title."""
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} does not exist, run make xschem")
    if not deck.is_file():
        raise CheckError(f"deck {deck} does not exist")
    lines = deck.read_text(encoding="ascii").splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CheckError(f"deck {deck} has no title line")
    prologue = [
        f"* {title}  miller_amp  {CORNER} {VDD_V:.2f} V {TEMPERATURE_C:g} C",
        f'.lib "{ngspice_batch.model_library()}" {CORNER}',
        f".temp {TEMPERATURE_C:g}",
        f".param vdd={VDD_V:g}",
        f'.include "{netlist.resolve()}"',
    ]
    return "\n".join(prologue + lines[1:]) + "\n"


def netlist_digest(netlist: Path) -> str:
    """SHA-256 of the netlist's text."""
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} does not exist, run make xschem")
    return hashlib.sha256(netlist.read_bytes()).hexdigest()


def simulate(deck: Path, title: str, names: Sequence[str], digest: str,
             files: Sequence[Path] = ()) -> Tuple[dict, Path]:
    """One ngspice run of a deck, giving its printed figures and its folder.

    The runs of a session are compared with each other, so the netlist must
    hold the text it had when the session read it, before and after the run.
    """
    if netlist_digest(NETLIST) != digest:
        raise CheckError(f"netlist {NETLIST} changed during the session, "
                         f"before the {title} run")
    text           = deck_text(deck, NETLIST, title)
    stdout, folder = ngspice_batch.run_deck(text, RUN_ROOT, title, files=files)
    if netlist_digest(NETLIST) != digest:
        raise CheckError(f"netlist {NETLIST} changed during the session, "
                         f"in the {title} run")
    return ngspice_batch.read_figures(stdout, names), folder


# ---- Comparison -------------------------------------------------------------

class Comparison(NamedTuple):
    passed: bool
    line:   str


def finite(name: str, value: float) -> float:
    """A figure as a float, or an error for text, a flag or a non-number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise CheckError(f"{name} is {value!r}, not a finite number")
    return float(value)


def compare_absolute(name: str, bench: float, second: float,
                     tolerance: float, unit: str) -> Comparison:
    """Bench figure against the second simulation, by difference."""
    bench, second = finite(f"bench {name}", bench), finite(f"second {name}", second)
    if finite("tolerance", tolerance) <= 0:
        raise CheckError("tolerance must be a positive number")
    difference = bench - second
    passed     = abs(difference) <= tolerance
    line       = (f"{name} bench = {bench:.6g} {unit}, second = {second:.6g} {unit}, "
                  f"difference {difference:+.4g} {unit} (limit {tolerance:g} {unit})")
    return Comparison(passed, line)


def compare_relative(name: str, bench: float, second: float,
                     tolerance_percent: float) -> Comparison:
    """Bench figure against the second simulation, in percent of the second."""
    bench, second = finite(f"bench {name}", bench), finite(f"second {name}", second)
    if second <= 0:
        raise CheckError(f"second {name} is {second!r}, not positive")
    if finite("tolerance", tolerance_percent) <= 0:
        raise CheckError("tolerance must be a positive number")
    error  = (bench / second - 1.0) * 100.0
    passed = abs(error) <= tolerance_percent
    line   = (f"{name} bench = {bench:.6g}, second = {second:.6g}, "
              f"error {error:+.3f} % (limit {tolerance_percent:g} %)")
    return Comparison(passed, line)


# ---- Compensation capacitor -------------------------------------------------

def device_fields(netlist: Path, device: str) -> List[str]:
    """One instance line of the netlist with its continuations, as fields."""
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} does not exist")
    cards: List[List[str]] = []
    for line in netlist.read_text(encoding="ascii", errors="replace").splitlines():
        if line.startswith("+") and cards:
            cards[-1] += line[1:].split()
        elif line.split():
            cards.append(line.split())
    found = [card for card in cards if card[0].upper() == device.upper()]
    if len(found) != 1:
        raise CheckError(f"netlist {netlist} has {len(found)} lines for "
                         f"device {device}, not one")
    return found[0]


def parameter(fields: Sequence[str], name: str) -> float:
    """One name=value parameter of an instance line, or an error."""
    values = [field.partition("=")[2] for field in fields
              if field.partition("=")[0].lower() == name.lower()]
    if len(values) != 1:
        raise CheckError(f"device line has {len(values)} {name} parameters, "
                         f"not one: {' '.join(fields)}")
    try:
        value = float(values[0])
    except ValueError:
        raise CheckError(f"device line has no numeric {name}: "
                         f"{' '.join(fields)}") from None
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"device line has {name} = {values[0]}, not positive")
    return value


def mim_capacitance_ff(netlist: Path, device: str) -> float:
    """Area and perimeter capacitance of a MIM array line, in fF.

    The simulator multiplies the unit by m, which is 1 when absent. xschem
    also writes MF, and an MF that differs from m is an error, since the
    drawing and the simulation would then hold different arrays.
    """
    fields = device_fields(netlist, device)
    if len(fields) < 4 or fields[3] != MIM_MODEL:
        raise CheckError(f"device {device} is not a {MIM_MODEL}: {' '.join(fields)}")
    width  = parameter(fields, "W")
    length = parameter(fields, "L")
    keys   = [field.partition("=")[0].lower() for field in fields]
    units  = parameter(fields, "m") if "m" in keys else 1.0
    if units != int(units):
        raise CheckError(f"device {device} has m = {units:g}, not a unit count")
    if "mf" in keys and parameter(fields, "MF") != units:
        raise CheckError(f"device {device} has MF = {parameter(fields, 'MF'):g} "
                         f"and m = {units:g}")
    unit_ff = (MIM_AREA_FF_UM2 * width * length
               + MIM_PERIMETER_FF_UM * 2.0 * (width + length))
    return units * unit_ff


# ---- Offset sweep -----------------------------------------------------------

def read_sweep(path: Path) -> Tuple[List[float], List[float]]:
    """INN and v(OUT) columns of the open-loop sweep, strictly."""
    if not path.is_file():
        raise CheckError(f"sweep {path} does not exist")
    lines = [line.split() for line in
             path.read_text(encoding="ascii", errors="replace").splitlines()]
    if not lines or lines[0] != SWEEP_HEADER:
        raise CheckError(f"sweep {path} lacks the header {' '.join(SWEEP_HEADER)}")
    inn, out = [], []
    for fields in lines[1:]:
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(v) for v in values):
            raise CheckError(f"sweep line {' '.join(fields)!r} is garbled")
        inn.append(values[0])
        out.append(values[1])
    if len(inn) < 2:
        raise CheckError(f"sweep {path} holds {len(inn)} points, not two or more")
    steps = [b - a for a, b in zip(inn, inn[1:])]
    if not (all(s > 0 for s in steps) or all(s < 0 for s in steps)):
        raise CheckError(f"sweep {path} is not monotonic in INN")
    return inn, out


def follower_crossing(inn: Sequence[float], out: Sequence[float]) -> float:
    """The one INN at which v(OUT) equals v(INN), linearly interpolated.

    The sweep may run either way. No crossing, or more than one, is an error.
    """
    if len(inn) != len(out) or len(inn) < 2:
        raise CheckError(f"sweep has {len(inn)} INN and {len(out)} OUT values")
    difference = [o - i for i, o in zip(inn, out)]
    crossings  = []
    for index in range(len(inn) - 1):
        a, b = difference[index], difference[index + 1]
        if a == 0:
            crossings.append(inn[index])
        elif a * b < 0:
            step = inn[index + 1] - inn[index]
            crossings.append(inn[index] + step * a / (a - b))
    if difference[-1] == 0:
        crossings.append(inn[-1])
    if len(crossings) != 1:
        raise CheckError(f"v(OUT) - v(INN) crosses zero {len(crossings)} times "
                         "in the sweep, not once")
    return crossings[0]


# ---- Runs -------------------------------------------------------------------

@pytest.fixture(scope="module")
def digest():
    """The netlist as the session first read it."""
    return netlist_digest(NETLIST)


@pytest.fixture(scope="module")
def bench(digest):
    """The ac bench's figures at tt, run as sign-off runs it."""
    return simulate(BENCH, "ac", BENCH_FIGURES, digest, files=[BENCH_SHARED, PROBE])[0]


@pytest.fixture(scope="module")
def open_loop(digest):
    """Operating point, loop gain and 1 kHz gains of the opened loop."""
    return simulate(OPEN_LOOP_AC, "miller_open_loop_ac", OPEN_LOOP_FIGURES,
                    digest)[0]


@pytest.fixture(scope="module")
def sweep(digest):
    """INN and v(OUT) of the open-loop DC sweep."""
    figures, folder = simulate(OPEN_LOOP_DC, "miller_open_loop_dc", SWEEP_FIGURES,
                               digest)
    inn, out = read_sweep(folder / SWEEP_FILE)
    if len(inn) != figures["open_sweep_points"]:
        raise CheckError(f"sweep file holds {len(inn)} points, ngspice "
                         f"printed {figures['open_sweep_points']:g}")
    return inn, out


# ---- Loop gain --------------------------------------------------------------

def test_loop_gain_at_dc(bench, open_loop):
    result = compare_absolute("gain_db", bench["gain_db"], open_loop["open_gain_db"],
                              GAIN_TOLERANCE_DB, "dB")
    assert result.passed, result.line


def test_loop_unity_crossing(bench, open_loop):
    result = compare_relative("ugbw_mhz", bench["ugbw_mhz"],
                              open_loop["open_unity_mhz"], UNITY_TOLERANCE_PERCENT)
    assert result.passed, result.line


def test_loop_phase_margin(bench, open_loop):
    result = compare_absolute("pm_deg", bench["pm_deg"], open_loop["open_margin_deg"],
                              MARGIN_TOLERANCE_DEG, "deg")
    assert result.passed, result.line


# ---- Unity crossing against gm1 over 2 pi Cc --------------------------------

def test_unity_crossing_against_gm_over_cc(bench, open_loop):
    capacitance_f = mim_capacitance_ff(NETLIST, COMPENSATION) * 1e-15
    hand_mhz      = open_loop["open_gm1_us"] * 1e-6 / (2 * math.pi * capacitance_f) / 1e6
    result        = compare_relative("ugbw_mhz against gm1/(2 pi Cc)",
                                     bench["ugbw_mhz"], hand_mhz,
                                     HAND_TOLERANCE_PERCENT)
    assert result.passed, result.line


# ---- Supply rejection -------------------------------------------------------

def test_supply_rejection(bench, open_loop):
    open_psrr_db = open_loop["open_differential_db"] - open_loop["open_supply_db"]
    result       = compare_absolute("psrr_db", bench["psrr_db"], open_psrr_db,
                                    PSRR_TOLERANCE_DB, "dB")
    assert result.passed, result.line


# ---- Common-mode rejection --------------------------------------------------

def test_common_mode_rejection(bench, open_loop):
    open_cmrr_db = open_loop["open_differential_db"] - open_loop["open_common_db"]
    result       = compare_absolute("cmrr_db", bench["cmrr_db"], open_cmrr_db,
                                    CMRR_TOLERANCE_DB, "dB")
    assert result.passed, result.line


# ---- Offset -----------------------------------------------------------------

def test_offset(bench, sweep):
    offset_mv = (follower_crossing(*sweep) - INP_V) * 1e3
    result    = compare_absolute("offset_mv", bench["offset_mv"], offset_mv,
                                 OFFSET_TOLERANCE_MV, "mV")
    assert result.passed, result.line


# ---- Comparison helpers -----------------------------------------------------

@pytest.mark.parametrize("tolerance, unit", [
    (GAIN_TOLERANCE_DB,    "dB"),
    (MARGIN_TOLERANCE_DEG, "deg"),
    (PSRR_TOLERANCE_DB,    "dB"),
    (CMRR_TOLERANCE_DB,    "dB"),
    (OFFSET_TOLERANCE_MV,  "mV"),
])
@pytest.mark.parametrize("factor, passed", [
    ( 0.99, True),
    (-0.99, True),
    ( 1.01, False),
    (-1.01, False),
])
def test_absolute_tolerance_edges(tolerance, unit, factor, passed):
    result = compare_absolute("figure", 10.0 + factor * tolerance, 10.0,
                              tolerance, unit)
    assert result.passed is passed


@pytest.mark.parametrize("tolerance", [UNITY_TOLERANCE_PERCENT, HAND_TOLERANCE_PERCENT])
@pytest.mark.parametrize("factor, passed", [
    ( 0.99, True),
    (-0.99, True),
    ( 1.01, False),
    (-1.01, False),
])
def test_relative_tolerance_edges(tolerance, factor, passed):
    bench = 8.0 * (1.0 + factor * tolerance / 100.0)
    assert compare_relative("figure", bench, 8.0, tolerance).passed is passed


def test_relative_error_is_of_the_second_value():
    assert compare_relative("figure", 10.0, 8.0, 25.0).passed
    assert not compare_relative("figure", 8.0, 10.0, 19.9).passed


@pytest.mark.parametrize("bench, second", [
    (float("nan"), 1.0),
    (1.0,          float("inf")),
    ("8.5",        8.5),
    (True,         8.5),
])
def test_garbled_figures_are_errors(bench, second):
    with pytest.raises(CheckError, match="not a finite number"):
        compare_absolute("figure", bench, second, 1.0, "dB")
    with pytest.raises(CheckError, match="not a finite number"):
        compare_relative("figure", bench, second, 1.0)


def test_non_positive_reference_and_tolerance_are_errors():
    with pytest.raises(CheckError, match="not positive"):
        compare_relative("figure", 8.0, 0.0, 3.0)
    with pytest.raises(CheckError, match="positive number"):
        compare_relative("figure", 8.0, 8.0, 0.0)
    with pytest.raises(CheckError, match="positive number"):
        compare_absolute("figure", 8.0, 8.0, -1.0, "dB")


# ---- Crossing helpers -------------------------------------------------------

def line_sweep(start: float, stop: float, count: int, crossing: float, gain: float):
    """A straight v(OUT) = crossing - gain (INN - crossing) sweep."""
    step = (stop - start) / (count - 1)
    inn  = [start + index * step for index in range(count)]
    return inn, [crossing - gain * (x - crossing) for x in inn]


@pytest.mark.parametrize("start, stop", [(0.399, 0.401), (0.401, 0.399)])
def test_crossing_is_found_in_either_sweep_order(start, stop):
    inn, out = line_sweep(start, stop, 2001, 0.3998659, 16000.0)
    assert follower_crossing(inn, out) == pytest.approx(0.3998659, abs=1e-12)


def test_crossing_on_a_sweep_point():
    inn, out = [0.3, 0.4, 0.5], [0.9, 0.4, 0.1]
    assert follower_crossing(inn, out) == 0.4


@pytest.mark.parametrize("crossing_mv, passed", [
    (-0.1495, True),
    (-0.1505, False),
    (-0.0505, True),
    (-0.0495, False),
])
def test_crossing_near_the_offset_tolerance(crossing_mv, passed):
    # bench offset -0.100 mV against sweeps crossing either side of it
    inn, out = line_sweep(0.399, 0.401, 2001, INP_V + crossing_mv * 1e-3, 16000.0)
    offset   = (follower_crossing(inn, out) - INP_V) * 1e3
    result   = compare_absolute("offset_mv", -0.1, offset, OFFSET_TOLERANCE_MV, "mV")
    assert result.passed is passed


@pytest.mark.parametrize("inn, out, count", [
    ([0.399, 0.400, 0.401],        [1.7, 1.6, 1.5],        0),
    ([0.399, 0.400, 0.401, 0.402], [1.0, 0.1, 0.9, 0.1],   3),
    ([0.399, 0.400],               [1.0],                  None),
])
def test_no_or_many_crossings_are_errors(inn, out, count):
    message = "INN and" if count is None else f"crosses zero {count} times"
    with pytest.raises(CheckError, match=message):
        follower_crossing(inn, out)


def sweep_file(tmp_path, text):
    path = tmp_path / SWEEP_FILE
    path.write_text(text)
    return path


def test_sweep_file_is_read(tmp_path):
    path = sweep_file(tmp_path, " v-sweep  v(out) \n 3.99e-01 1.79e+00 \n"
                                " 4.00e-01 1.00e-01 \n")
    assert read_sweep(path) == ([0.399, 0.4], [1.79, 0.1])


@pytest.mark.parametrize("text, message", [
    ("3.99e-01 1.79e+00\n4.00e-01 1.00e-01\n",          "lacks the header"),
    ("v-sweep v(out)\n3.99e-01 1.79e+00\n4.00e-01\n",   "garbled"),
    ("v-sweep v(out)\n3.99e-01 1.79e+00\n4.00e-01 x\n", "garbled"),
    ("v-sweep v(out)\n3.99e-01 nan\n4.00e-01 0.1\n",    "garbled"),
    ("v-sweep v(out)\n3.99e-01 1.79e+00\n",             "holds 1 points"),
    ("v-sweep v(out)\n0.399 1.7\n0.400 0.9\n0.400 0.1\n", "not monotonic"),
    ("",                                                "lacks the header"),
])
def test_garbled_sweep_files_are_errors(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        read_sweep(sweep_file(tmp_path, text))


def test_missing_sweep_file_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        read_sweep(tmp_path / SWEEP_FILE)


# ---- Capacitor helpers ------------------------------------------------------

CAP_LINE = "XCc first_out OUT sky130_fd_pr__cap_mim_m3_1 W=8.95 L=8.95 MF=9 m=9"


def cap_netlist(tmp_path, line):
    path = tmp_path / "cap.spice"
    path.write_text(f".subckt amp first_out OUT\n{line}\n.ends\n")
    return path


def test_capacitance_of_the_netlist_line(tmp_path):
    # nine 8.95 um units at 2.00 fF/um2 and 0.19 fF/um
    expected = 9 * (2.00 * 8.95 * 8.95 + 0.19 * 4 * 8.95)
    assert mim_capacitance_ff(cap_netlist(tmp_path, CAP_LINE), "XCc") \
        == pytest.approx(expected, rel=1e-12)


def test_capacitance_of_a_continued_line(tmp_path):
    line = CAP_LINE.replace(" MF=9", "\n+ MF=9")
    assert mim_capacitance_ff(cap_netlist(tmp_path, line), "XCc") \
        == pytest.approx(9 * (2.00 * 8.95 * 8.95 + 0.19 * 4 * 8.95), rel=1e-12)


def test_capacitance_of_one_unit_without_multiplier(tmp_path):
    line = "XCc first_out OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10"
    assert mim_capacitance_ff(cap_netlist(tmp_path, line), "XCc") \
        == pytest.approx(207.6, rel=1e-12)


@pytest.mark.parametrize("replace, message", [
    (("MF=9 m=9", "MF=9 m=8"),       "MF = 9 and m = 8"),
    (("MF=9 m=9", "MF=8 m=9"),       "MF = 8 and m = 9"),
    (("m=9",      "m=2.5"),          "not a unit count"),
    (("W=8.95",   "W=x"),            "no numeric W"),
    (("L=8.95",   "L=0"),            "not positive"),
    ((" L=8.95",  ""),               "0 L parameters"),
    (("cap_mim_m3_1", "cap_mim_m4_2"), "not a sky130_fd_pr__cap_mim_m3_1"),
])
def test_bad_capacitor_lines_are_errors(tmp_path, replace, message):
    with pytest.raises(CheckError, match=message):
        mim_capacitance_ff(cap_netlist(tmp_path, CAP_LINE.replace(*replace)), "XCc")


def test_missing_or_doubled_capacitor_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="0 lines"):
        mim_capacitance_ff(cap_netlist(tmp_path, CAP_LINE), "XC2")
    with pytest.raises(CheckError, match="2 lines"):
        mim_capacitance_ff(cap_netlist(tmp_path, CAP_LINE + "\n" + CAP_LINE), "XCc")
    with pytest.raises(CheckError, match="does not exist"):
        mim_capacitance_ff(tmp_path / "none.spice", "XCc")


# ---- Deck helpers -----------------------------------------------------------

def test_deck_takes_the_prologue_and_drops_the_title():
    text  = deck_text(OPEN_LOOP_AC, NETLIST, "miller_open_loop_ac")
    lines = text.splitlines()
    assert lines[0].startswith("* miller_open_loop_ac  miller_amp  tt 1.80 V 27 C")
    assert lines[1].startswith(".lib ") and lines[1].endswith(" tt")
    assert lines[2:5] == [".temp 27", ".param vdd=1.8",
                          f'.include "{NETLIST.resolve()}"']
    assert lines[5].startswith("* ----")
    assert "Open-loop gain and supply gain" not in text


def test_missing_netlist_or_deck_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="make xschem"):
        deck_text(OPEN_LOOP_AC, tmp_path / "miller_amp.spice", "open")
    with pytest.raises(CheckError, match="does not exist"):
        deck_text(tmp_path / "none.sp", NETLIST, "open")
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(CheckError, match="no title line"):
        deck_text(empty, NETLIST, "open")


def test_netlist_changed_during_the_session_is_an_error():
    with pytest.raises(CheckError, match="changed during the session"):
        simulate(OPEN_LOOP_AC, "miller_open_loop_ac", OPEN_LOOP_FIGURES, "0" * 64)
