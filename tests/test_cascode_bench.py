# -----------------------------------------------------------------------------
# test_cascode_bench.py   Cascode mirror bench arithmetic on behavioural mirrors
# -----------------------------------------------------------------------------

import re
import sys
from pathlib import Path
from typing import Dict, List, Optional

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
CHECKS       = PROJECT_ROOT / "checks"
BENCHES      = PROJECT_ROOT / "benches"
BEHAVIOURAL  = CASES / "cascode_behavioural.sp"

sys.path.insert(0, str(CHECKS))
import ngspice_batch  # noqa: E402
from check_command import CheckError  # noqa: E402

# ---- Settings ---------------------------------------------------------------

SUPPLY_V           = 1.8
ERROR_TOLERANCE    = 0.01
RELATIVE_TOLERANCE = 1e-4

# Each bench and its outputs
CELLS = {
    "mirror_n_cascode": ["out1", "out2"],
    "mirror_p_cascode": ["out"],
}

PARAMETER = re.compile(r"^\.param (\w+) += (\S+)$", re.MULTILINE)


# ---- Decks ------------------------------------------------------------------

def deck_ratios(bench: Path) -> Dict[str, float]:
    """The ratio of each output that the bench sets, read strictly."""
    found = re.findall(r"^let (out\d*)_ratio += (\S+)$",
                       bench.read_text(encoding="ascii"), re.MULTILINE)
    ratios = {}
    for output, value in found:
        assert output not in ratios, f"{bench.name} sets {output} twice"
        ratios[output] = float(value)
    return ratios


def case_parameters(text: str) -> Dict[str, float]:
    values = {}
    for name, value in PARAMETER.findall(text):
        assert name not in values, f"{name} is set twice"
        values[name] = float(value.replace("meg", "e6"))
    return values


def with_parameters(text: str, values: Dict[str, float]) -> str:
    for name, value in values.items():
        lines = re.findall(rf"^\.param {name} += \S+$", text, re.MULTILINE)
        assert len(lines) == 1, f"case sets {name} other than once"
        text = text.replace(lines[0], f".param {name} = {value:.6g}")
    return text


def names(cell: str) -> List[str]:
    return [f"{output}_{figure}" for output in CELLS[cell]
            for figure in ("error_pct", "rout_dc_mohm", "rout_ac_mohm")]


def run(tmp_path: Path, cell: str, values: Optional[Dict[str, float]] = None,
        include: bool = True) -> Dict[str, float]:
    """Run one cascode bench on its behavioural mirror and read its figures."""
    text = BEHAVIOURAL.read_text(encoding="ascii")
    if values is not None:
        text = with_parameters(text, values)
    case = tmp_path / BEHAVIOURAL.name
    case.write_text(text, encoding="ascii")
    lines = (BENCHES / f"{cell}.sp").read_text(encoding="ascii").splitlines()
    assert lines and lines[0].startswith("*"), f"{cell}.sp has no title line"
    prologue = [f"* {cell}   behavioural", f".param vdd={SUPPLY_V:g}"]
    if include:
        prologue.append(f".include {case.name}")
    deck = "\n".join(prologue + lines[1:]) + "\n"
    stdout, _ = ngspice_batch.run_deck(deck, tmp_path / "runs", cell,
                                       files=[case])
    return ngspice_batch.read_figures(stdout, names(cell))


# ---- Behavioural mirrors ----------------------------------------------------

def test_decks_set_a_ratio_for_every_output():
    for cell, outputs in CELLS.items():
        assert sorted(deck_ratios(BENCHES / f"{cell}.sp")) == outputs


@pytest.mark.parametrize("cell, values", [
    ("mirror_n_cascode", None),
    # the other order of gains and resistances between the two outputs
    ("mirror_n_cascode", {"gain_out1": 1.9, "gain_out2": 2.1,
                          "rout_out1": 30e6, "rout_out2": 20e6}),
    ("mirror_p_cascode", None),
    ("mirror_p_cascode", {"gain_out": 0.95, "rout_out": 5e6}),
    # 0.3 nA of slope on microamperes, which six printed digits would lose
    ("mirror_p_cascode", {"rout_out": 487e6}),
    ("mirror_n_cascode", {"rout_out1": 491e6, "rout_out2": 983e6}),
])
def test_figures_of_the_behavioural_mirrors(tmp_path, cell, values):
    parameters = case_parameters(with_parameters(
        BEHAVIOURAL.read_text(encoding="ascii"), values or {}))
    ratios  = deck_ratios(BENCHES / f"{cell}.sp")
    figures = run(tmp_path, cell, values)
    for output in CELLS[cell]:
        error = 100.0 * (parameters[f"gain_{output}"] / ratios[output] - 1.0)
        rout  = parameters[f"rout_{output}"] / 1e6
        assert figures[f"{output}_error_pct"] == pytest.approx(error, abs=ERROR_TOLERANCE)
        assert figures[f"{output}_rout_dc_mohm"] == pytest.approx(rout, rel=RELATIVE_TOLERANCE)
        assert figures[f"{output}_rout_ac_mohm"] == pytest.approx(rout, rel=RELATIVE_TOLERANCE)


# ---- Failed runs ------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_deck_without_the_mirror_is_an_error(tmp_path, cell):
    with pytest.raises(CheckError, match="reported"):
        run(tmp_path, cell, include=False)
