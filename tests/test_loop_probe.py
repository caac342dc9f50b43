# -----------------------------------------------------------------------------
# test_loop_probe.py   Loop-gain probe against behavioural two-pole loops
# -----------------------------------------------------------------------------

import cmath
import math
import re
import sys
from pathlib import Path
from typing import Dict, List, NamedTuple, Optional, Sequence, Tuple

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
SCRIPT       = PROJECT_ROOT / "checks" / "ngspice_batch.py"
INCLUDE      = PROJECT_ROOT / "benches" / "loop_probe.inc"

sys.path.insert(0, str(SCRIPT.parent))
import ngspice_batch  # noqa: E402
from check_command import CheckError  # noqa: E402

# ---- Settings ---------------------------------------------------------------

# The probe's first frequency stands for DC.
FIRST_HZ       = 0.1

# Tolerances against the closed form
MARGIN_DEG     = 0.2
UNITY_PERCENT  = 1.0
GAIN_DB        = 0.1

# How close the closed form of each deck comes to the figure it was chosen for
CHOSEN_DEG     = 0.01
CHOSEN_PERCENT = 0.01

NAMES          = ["gain_db", "unity_mhz", "margin_deg"]
LEVEL_NAMES    = ["gain_1_db", "unity_1_mhz", "margin_1_deg",
                  "gain_2_db", "unity_2_mhz", "margin_2_deg"]

PARAMETER      = re.compile(r"^\.param (\w+) += (\S+)$")
LEVELS         = re.compile(r"^set loop_levels += \( (.+) \)$", re.MULTILINE)


# ---- Decks ------------------------------------------------------------------

def deck_values(deck: str) -> Dict[str, float]:
    """The loop's values from the deck's .param block, read strictly."""
    values = {}
    for line in deck.splitlines():
        if not line.startswith(".param"):
            continue
        match = PARAMETER.match(line)
        assert match is not None, f"parameter line {line!r} is garbled"
        assert match.group(1) not in values, f"{match.group(1)} is set twice"
        values[match.group(1)] = float(match.group(2))
    return values


def deck_levels(deck: str) -> List[float]:
    """The levels that the deck hands to the probe."""
    lines = LEVELS.findall(deck)
    assert len(lines) == 1, "deck sets loop_levels other than once"
    return [float(level) for level in lines[0].split()]


def with_levels(deck: str, levels: Sequence[float]) -> str:
    """The deck with its loop_levels line replaced."""
    line = LEVELS.search(deck).group(0)
    assert deck.count(line) == 1, "deck sets loop_levels other than once"
    text = " ".join(f"{level:g}" for level in levels)
    return deck.replace(line, f"set loop_levels       = ( {text} )")


def run(deck: str, tmp_path: Path, names: Sequence[str]) -> Dict[str, float]:
    """Run a deck beside the probe and read its figures strictly."""
    stdout, _ = ngspice_batch.run_deck(deck, tmp_path, "loop", files=[INCLUDE])
    return ngspice_batch.read_figures(stdout, names)


# ---- Hand figures -----------------------------------------------------------

class Hand(NamedTuple):
    dc_gain:    float
    first_hz:   float
    second_hz:  float
    gain_db:    float
    unity_mhz:  Optional[float]
    margin_deg: Optional[float]


def pole_hz(resistance: float, capacitance: float) -> float:
    return 1.0 / (2.0 * math.pi * resistance * capacitance)


def level_pole_hz(values: Dict[str, float], level: float) -> float:
    """Second pole of loop_levels.sp, whose conductance follows the level."""
    return values["g_second"] * level / (2.0 * math.pi * values["c_second"])


def loop_gain(hand: Hand, frequency_hz: float) -> complex:
    """T = T0 / ((1 + s/w1) (1 + s/w2)) at s = j 2 pi f."""
    return hand.dc_gain / ((1 + 1j * frequency_hz / hand.first_hz)
                           * (1 + 1j * frequency_hz / hand.second_hz))


def hand_figures(values: Dict[str, float],
                 second_hz: Optional[float] = None) -> Hand:
    """DC gain, unity crossing and phase margin by the closed form.

    The margin is that of the loop with negative feedback, whatever the sign
    of T0. Without a unity crossing the crossing and margin are None.
    """
    divider  = values["r_return"] / (values["r_return"] + values["r_drive"])
    dc_gain  = values["gain_open"] * divider
    first    = pole_hz(values["r_first"], values["c_first"])
    if second_hz is None:
        second_hz = pole_hz(values["r_second"], values["c_second"])
    hand     = Hand(dc_gain, first, second_hz, 0.0, None, None)
    gain_db  = 20.0 * math.log10(abs(loop_gain(hand, FIRST_HZ)))
    if abs(dc_gain) <= 1.0:
        return hand._replace(gain_db=gain_db)

    # |T| = 1 is a quadratic in f squared
    a      = 1.0 / (first * second_hz) ** 2
    b      = 1.0 / first ** 2 + 1.0 / second_hz ** 2
    c      = 1.0 - dc_gain ** 2
    unity  = math.sqrt((-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a))
    margin = (180.0 - math.degrees(math.atan(unity / first))
              - math.degrees(math.atan(unity / second_hz)))
    return hand._replace(gain_db=gain_db, unity_mhz=unity / 1e6,
                         margin_deg=margin)


def deck_hand(name: str) -> Hand:
    return hand_figures(deck_values((CASES / name).read_text()))


@pytest.mark.parametrize("name", [
    "loop_margin_low.sp",
    "loop_margin_high.sp",
    "loop_unity.sp",
    "loop_positive.sp",
])
def test_hand_crossing_has_unit_gain_and_its_phase(name):
    # sign of T0 restored to negative feedback
    hand  = deck_hand(name)
    sign  = math.copysign(1.0, hand.dc_gain)
    gain  = sign * loop_gain(hand, hand.unity_mhz * 1e6)
    phase = math.degrees(cmath.phase(gain))
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert 180.0 + phase == pytest.approx(hand.margin_deg, abs=1e-9)


@pytest.mark.parametrize("name, field, chosen, tolerance", [
    ("loop_margin_low.sp",  "margin_deg", 54.5, CHOSEN_DEG),
    ("loop_margin_high.sp", "margin_deg", 55.5, CHOSEN_DEG),
    ("loop_positive.sp",    "margin_deg", 54.5, CHOSEN_DEG),
    ("loop_unity.sp",       "unity_mhz",  7.0,  7.0 * CHOSEN_PERCENT / 100),
    ("loop_unity.sp",       "gain_db",    60.0, 0.001),
])
def test_decks_give_their_chosen_figures(name, field, chosen, tolerance):
    assert getattr(deck_hand(name), field) == pytest.approx(chosen, abs=tolerance)


def test_hand_gain_at_first_frequency_is_the_dc_gain():
    # 0.1 Hz lies about five decades below the first pole
    for name in ["loop_margin_low.sp", "loop_unity.sp"]:
        hand = deck_hand(name)
        assert hand.gain_db == pytest.approx(20.0 * math.log10(hand.dc_gain),
                                             abs=1e-3)


# ---- Figures against hand ---------------------------------------------------

@pytest.mark.parametrize("name", [
    "loop_margin_low.sp",
    "loop_margin_high.sp",
    "loop_unity.sp",
])
def test_figures_match_the_closed_form(tmp_path, name):
    hand    = deck_hand(name)
    figures = run((CASES / name).read_text(), tmp_path, NAMES)
    assert figures["margin_deg"] == pytest.approx(hand.margin_deg, abs=MARGIN_DEG)
    assert figures["unity_mhz"] == pytest.approx(hand.unity_mhz,
                                                 rel=UNITY_PERCENT / 100)
    assert figures["gain_db"] == pytest.approx(hand.gain_db, abs=GAIN_DB)


def test_margins_a_degree_apart_are_told_apart(tmp_path):
    low  = run((CASES / "loop_margin_low.sp").read_text(), tmp_path, NAMES)
    high = run((CASES / "loop_margin_high.sp").read_text(), tmp_path, NAMES)
    assert abs(low["margin_deg"] - 54.5) <= MARGIN_DEG
    assert abs(low["margin_deg"] - 55.5) > MARGIN_DEG
    assert abs(high["margin_deg"] - 55.5) <= MARGIN_DEG
    assert abs(high["margin_deg"] - 54.5) > MARGIN_DEG


def test_divider_is_in_the_dc_gain(tmp_path):
    # r_drive and r_return take 0.83 dB off gain_open, well past GAIN_DB
    deck    = (CASES / "loop_unity.sp").read_text()
    figures = run(deck, tmp_path, NAMES)
    without = 20.0 * math.log10(deck_values(deck)["gain_open"])
    assert abs(figures["gain_db"] - without) > GAIN_DB
    assert figures["unity_mhz"] == pytest.approx(7.0, rel=UNITY_PERCENT / 100)


# ---- Levels in both orders --------------------------------------------------

def least_margin(margins: Sequence[Tuple[float, float]]) -> Tuple[float, float]:
    """The (level, margin) pair with the least margin."""
    if not margins:
        raise ValueError("no margin to pick from")
    for level, margin in margins:
        if not math.isfinite(margin):
            raise ValueError(f"margin at level {level:g} is {margin!r}")
    return min(margins, key=lambda pair: pair[1])


@pytest.mark.parametrize("margins", [
    [(0.75, 55.5), (1.25, 65.5)],
    [(1.25, 65.5), (0.75, 55.5)],
])
def test_least_margin_is_picked_in_either_order(margins):
    assert least_margin(margins) == (0.75, 55.5)


@pytest.mark.parametrize("margins", [
    [],
    [(0.75, float("nan")), (1.25, 65.5)],
    [(0.75, 55.5), (1.25, float("-inf"))],
])
def test_empty_or_non_finite_margins_are_errors(margins):
    with pytest.raises(ValueError):
        least_margin(margins)


def level_margins(tmp_path: Path,
                  levels: Sequence[float]) -> List[Tuple[float, float]]:
    """Run loop_levels.sp with the levels in this order, each against hand."""
    deck    = with_levels((CASES / "loop_levels.sp").read_text(), levels)
    values  = deck_values(deck)
    figures = run(deck, tmp_path, LEVEL_NAMES)
    margins = []
    for index, level in enumerate(levels, start=1):
        hand = hand_figures(values, level_pole_hz(values, level))
        assert figures[f"margin_{index}_deg"] == pytest.approx(hand.margin_deg,
                                                               abs=MARGIN_DEG)
        assert figures[f"unity_{index}_mhz"] == pytest.approx(
            hand.unity_mhz, rel=UNITY_PERCENT / 100)
        assert figures[f"gain_{index}_db"] == pytest.approx(hand.gain_db,
                                                            abs=GAIN_DB)
        margins.append((level, figures[f"margin_{index}_deg"]))
    return margins


def test_levels_are_unequal_by_hand():
    deck      = (CASES / "loop_levels.sp").read_text()
    values    = deck_values(deck)
    low, high = [hand_figures(values, level_pole_hz(values, level))
                 for level in deck_levels(deck)]
    assert high.margin_deg - low.margin_deg > 10.0
    assert high.unity_mhz / low.unity_mhz > 1.0 + 5 * UNITY_PERCENT / 100


def test_least_level_margin_is_the_same_in_both_orders(tmp_path):
    levels  = deck_levels((CASES / "loop_levels.sp").read_text())
    forward = level_margins(tmp_path, levels)
    reverse = level_margins(tmp_path, levels[::-1])
    picked  = least_margin(forward)
    assert least_margin(reverse)[0] == picked[0] == min(levels)
    assert least_margin(reverse)[1] == pytest.approx(picked[1], abs=1e-3)


# ---- Failed measures --------------------------------------------------------

@pytest.mark.parametrize("name", [
    "loop_below_unity.sp",
    "loop_above_unity.sp",
])
def test_loop_without_unity_crossing_is_an_error(tmp_path, name):
    with pytest.raises(CheckError, match="loop_unity_hz"):
        run((CASES / name).read_text(), tmp_path, NAMES)

    # The stdout alone, without the error lines on stderr, gives no figure.
    outputs = list(tmp_path.glob("*/ngspice.out"))
    assert len(outputs) == 1
    with pytest.raises(CheckError, match="failed!"):
        ngspice_batch.read_figures(outputs[0].read_text(), NAMES)


# ---- Garbled output ---------------------------------------------------------

# Figure lines as loop_margin_low.sp printed them
GOOD_OUTPUT = """\
No. of Data Rows : 1001
loop_unity_hz       =  8.131730e+06
loop_phase_deg      =  -1.255000e+02
gain_db = 60
unity_mhz = 8.13173
margin_deg = 54.5
Note: Simulation executed from .control section
"""


def test_good_output_is_read():
    figures = ngspice_batch.read_figures(GOOD_OUTPUT, NAMES)
    assert figures == {"gain_db": 60.0, "unity_mhz": 8.13173, "margin_deg": 54.5}


@pytest.mark.parametrize("text, message", [
    ("",                                                    "lacks gain_db"),
    ("\n\n",                                                "lacks gain_db"),
    (GOOD_OUTPUT.split("unity_mhz")[0],                     "lacks unity_mhz"),
    (GOOD_OUTPUT.replace("= 8.13173\n", "=\n"),             "lacks unity_mhz"),
    (GOOD_OUTPUT.replace("= 54.5", "= 54.5x"),              "garbled"),
    (GOOD_OUTPUT.replace("= 54.5", "= 54.5 deg"),           "garbled"),
    (GOOD_OUTPUT.replace("= 54.5", "= nan"),                "garbled"),
    (GOOD_OUTPUT.replace("= 54.5", "= -inf"),               "garbled"),
    (GOOD_OUTPUT.replace("= 54.5", "= 1e999"),              "margin_deg = inf"),
    (GOOD_OUTPUT + "margin_deg = 54.5\n",                   "twice"),
    (GOOD_OUTPUT + "margin_deg = 60.1\n",                   "twice"),
    (" meas ac loop_unity_hz when loop_db=0 fall=1 failed!\n"
     + GOOD_OUTPUT,                                         "failed!"),
    ("Error: measure  loop_unity_hz  when(WHEN) : out of interval\n"
     + GOOD_OUTPUT,                                         "reported"),
])
def test_garbled_or_empty_output_is_an_error(text, message):
    with pytest.raises(CheckError, match=message):
        ngspice_batch.read_figures(text, NAMES)


# ---- Positive feedback ------------------------------------------------------

# With T0 negative the phase of T starts at +180 degrees, and the margin would
# read 180 degrees high, so the probe prints no figure and reports an error.

def test_positive_feedback_is_an_error(tmp_path):
    assert deck_hand("loop_positive.sp").dc_gain < 0
    with pytest.raises(CheckError, match="not positive"):
        run((CASES / "loop_positive.sp").read_text(), tmp_path, NAMES)
