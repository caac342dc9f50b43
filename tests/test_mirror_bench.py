# -----------------------------------------------------------------------------
# test_mirror_bench.py   Mirror bench arithmetic on a behavioural mirror
# -----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path
from typing import Dict, List, Optional, Tuple

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
CHECKS       = PROJECT_ROOT / "checks"
BENCH        = PROJECT_ROOT / "benches" / "mirror.sp"
BEHAVIOURAL  = CASES / "mirror_behavioural.sp"
LIMITS       = PROJECT_ROOT / "signoff" / "primitives.limits.toml"

sys.path.insert(0, str(CHECKS))
import ngspice_batch  # noqa: E402
from check_command import CheckError  # noqa: E402

# ---- Settings ---------------------------------------------------------------

SUPPLY_V          = 1.8
TOLERANCE_PERCENT = 0.01

# A case this far past a row's limit, or this far inside it
EDGE_PERCENT      = 0.1

# Printed name, the case's gain parameter and the output's ratio
OUTPUTS           = [("out1_error_pct", "gain_out1", 2.0),
                     ("out2_error_pct", "gain_out2", 12.0)]
NAMES             = [name for name, _, _ in OUTPUTS]

GAIN              = re.compile(r"^\.param (gain_out\d) += (\S+)$",
                               re.MULTILINE)


# ---- Decks ------------------------------------------------------------------

def case_gains(text: str) -> Dict[str, float]:
    """The output gains that the behavioural case sets, read strictly."""
    gains = {}
    for name, value in GAIN.findall(text):
        assert name not in gains, f"{name} is set twice"
        gains[name] = float(value)
    assert sorted(gains) == ["gain_out1", "gain_out2"], f"gains {gains}"
    return gains


def with_gains(text: str, gains: Dict[str, float]) -> str:
    """The behavioural case with its gain lines replaced."""
    for name, value in gains.items():
        lines = re.findall(rf"^\.param {name} += \S+$", text, re.MULTILINE)
        assert len(lines) == 1, f"case sets {name} other than once"
        text = text.replace(lines[0], f".param {name} = {value:.6g}")
    return text


def bench_deck(bench: Path, include: Optional[str]) -> str:
    """The committed bench behind a title, the supply and the include."""
    lines = bench.read_text(encoding="ascii").splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CheckError(f"deck {bench} has no title line")
    prologue = ["* mirror   behavioural mirror_p_bias",
                f".param vdd={SUPPLY_V:g}"]
    if include is not None:
        prologue.append(f".include {include}")
    return "\n".join(prologue + lines[1:]) + "\n"


def run(tmp_path: Path, gains: Optional[Dict[str, float]] = None,
        include: bool = True) -> Dict[str, float]:
    """Run the bench on the behavioural mirror and read its figures."""
    text = BEHAVIOURAL.read_text(encoding="ascii")
    if gains is not None:
        text = with_gains(text, gains)
    case = tmp_path / BEHAVIOURAL.name
    case.write_text(text, encoding="ascii")
    deck = bench_deck(BENCH, case.name if include else None)
    stdout, _ = ngspice_batch.run_deck(deck, tmp_path / "runs", "mirror",
                                       files=[case])
    return ngspice_batch.read_figures(stdout, NAMES)


def expected_percent(gain: float, ratio: float) -> float:
    return 100.0 * (gain / ratio - 1.0)


# ---- Limits -----------------------------------------------------------------

def row_limits() -> Dict[str, Tuple[float, float]]:
    """The locked rows' minimum and maximum, by the figure that they judge."""
    rows   = tomllib.loads(LIMITS.read_text(encoding="utf-8"))["spec"]
    limits = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench == "mirror":
            limits[figure] = (row["min"], row["max"])
    assert sorted(limits) == sorted(NAMES), f"mirror rows {limits}"
    return limits


def edge_cases() -> List[Tuple[str, float, bool]]:
    """For each row and side, an error just inside and one just past."""
    cases = []
    for name, (least, greatest) in sorted(row_limits().items()):
        cases += [(name, greatest - EDGE_PERCENT, False),
                  (name, greatest + EDGE_PERCENT, True),
                  (name, least + EDGE_PERCENT, False),
                  (name, least - EDGE_PERCENT, True)]
    return cases


# ---- Behavioural mirror -----------------------------------------------------

def test_case_sets_the_gains_of_the_brief():
    gains = case_gains(BEHAVIOURAL.read_text(encoding="ascii"))
    assert gains == {"gain_out1": 2.1, "gain_out2": 11.4}


def test_errors_of_the_behavioural_mirror(tmp_path):
    figures = run(tmp_path)
    assert figures["out1_error_pct"] == pytest.approx(5.00,
                                                      abs=TOLERANCE_PERCENT)
    assert figures["out2_error_pct"] == pytest.approx(-5.00,
                                                      abs=TOLERANCE_PERCENT)


@pytest.mark.parametrize("gains", [
    {"gain_out1": 2.1, "gain_out2": 11.4},
    {"gain_out1": 1.9, "gain_out2": 12.6},
])
def test_each_output_keeps_its_own_sign_in_both_orders(tmp_path, gains):
    figures = run(tmp_path, gains)
    for name, gain, ratio in OUTPUTS:
        assert figures[name] == pytest.approx(
            expected_percent(gains[gain], ratio), abs=TOLERANCE_PERCENT)
    assert figures["out1_error_pct"] == pytest.approx(
        -figures["out2_error_pct"], abs=2 * TOLERANCE_PERCENT)


@pytest.mark.parametrize("name, error, past", edge_cases())
def test_errors_just_inside_and_just_past_the_limits(tmp_path, name, error,
                                                     past):
    # The limit itself is judged by signoff, so the case only checks that
    # its set error lies on the intended side and that the bench prints it.
    least, greatest = row_limits()[name]
    assert (not least <= error <= greatest) is past
    gains = {gain: ratio * (1.0 + (error if printed == name else 0.0) / 100)
             for printed, gain, ratio in OUTPUTS}
    figure = run(tmp_path, gains)[name]
    assert figure == pytest.approx(error, abs=TOLERANCE_PERCENT)


# ---- Failed runs ------------------------------------------------------------

def test_deck_without_the_mirror_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="reported"):
        run(tmp_path, include=False)


def test_deck_without_a_title_line_is_an_error(tmp_path):
    deck = tmp_path / "untitled.sp"
    deck.write_text("Xmirror in out1 out2 vdd mirror_p_bias\n",
                    encoding="ascii")
    with pytest.raises(CheckError, match="title"):
        bench_deck(deck, BEHAVIOURAL.name)


# ---- Missing or garbled output ----------------------------------------------

# Figure lines as the behavioural mirror printed them
GOOD_OUTPUT = """\
No. of Data Rows : 1
out1_error_pct = 5
out2_error_pct = -5
Note: Simulation executed from .control section
"""


def test_good_output_is_read():
    figures = ngspice_batch.read_figures(GOOD_OUTPUT, NAMES)
    assert figures == {"out1_error_pct": 5.0, "out2_error_pct": -5.0}


@pytest.mark.parametrize("text, message", [
    ("",                                                   "lacks out1"),
    (GOOD_OUTPUT.replace("out2_error_pct = -5\n", ""),     "lacks out2"),
    (GOOD_OUTPUT.replace("= -5", "="),                     "lacks out2"),
    (GOOD_OUTPUT.replace("= 5", "= 5x"),                   "garbled"),
    (GOOD_OUTPUT.replace("= 5", "= 5 %"),                  "garbled"),
    (GOOD_OUTPUT.replace("= -5", "= nan"),                 "garbled"),
    (GOOD_OUTPUT.replace("= -5", "= 1e999"),               "inf"),
    (GOOD_OUTPUT + "out1_error_pct = 5\n",                 "twice"),
    ("Error: no such vector i(vout1)\n" + GOOD_OUTPUT,     "reported"),
])
def test_missing_or_garbled_output_is_an_error(text, message):
    with pytest.raises(CheckError, match=message):
        ngspice_batch.read_figures(text, NAMES)
