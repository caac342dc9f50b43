# -----------------------------------------------------------------------------
# test_wiring.py   Per-net sums, limits, pair bar and inputs of the wiring reader
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
SCRIPT       = PROJECT_ROOT / "checks" / "wiring.py"

sys.path.insert(0, str(SCRIPT.parent))
import wiring  # noqa: E402


def read(case):
    """Figures of tests/cases/wiring_CASE.spice."""
    return wiring.figures(wiring.read_netlist(CASES / f"wiring_{case}.spice"))


def found(**total_fF):
    """Figures with each named net's total on VSS, the rest at 5 fF."""
    to_supply = {net: {"VSS": total_fF.get(net, 5.0), "VDD": 0.0}
                 for net in wiring.REPORTED_NETS}
    return wiring.Figures(to_supply, {net: 0.0 for net in wiring.REPORTED_NETS},
                          0.0, 0)


def total(figures, net):
    return sum(figures.to_supply_fF[net].values())


# ---- Sums -------------------------------------------------------------------

def test_base_case_passes_with_out_worst():
    verdict = wiring.judge(read("base"))
    assert verdict.passed
    assert verdict.lines[-2].startswith("worst net OUT, 100.00 fF = 66.67 %")
    assert verdict.lines[-1] == "wiring PASS"


def test_sums_count_vss_and_vdd_only():
    # first_out also has 7 fF to load_gate and 62.4 fF to OUT, INP 3 fF to
    # tail; none of it may reach the VSS and VDD sums.
    figures = read("base")
    assert figures.to_supply_fF["first_out"] == {"VSS": 20.0, "VDD": 5.0}
    assert figures.to_supply_fF["OUT"] == {"VSS": 80.0, "VDD": 20.0}
    assert total(figures, "load_gate") == 15.0
    assert total(figures, "tail") == 12.0
    assert total(figures, "INP") == 5.0
    assert figures.to_signal_fF["first_out"] == pytest.approx(69.4)
    assert figures.to_signal_fF["INP"] == pytest.approx(3.0)


def test_coupling_is_summed_in_either_net_order_without_mim():
    # 30 fF written "OUT first_out" and 32.4 fF written "first_out OUT":
    # losing either order gives 30 or 32.4. The four MIM units between the
    # same nets are the designed Cc and count nowhere.
    figures = read("base")
    assert figures.coupling_fF == pytest.approx(62.4)
    assert figures.mim_units == 4
    assert total(figures, "first_out") == 25.0


def test_suffixes_read_alike():
    figures = read("suffixes")
    for net in ("INP", "INN", "tail"):
        assert total(figures, net) == pytest.approx(15.0, abs=1e-6), net
    assert total(figures, "first_out") == pytest.approx(1500.0)
    assert total(figures, "OUT") == pytest.approx(15.0)


# ---- Limits -----------------------------------------------------------------

@pytest.mark.parametrize("net, value, passed", [
    ("first_out",  59.99, True),
    ("first_out",  60.01, False),
    ("load_gate",  59.99, True),
    ("load_gate",  60.01, False),
    ("OUT",       149.99, True),
    ("OUT",       150.01, False),
])
def test_limit_edges(net, value, passed):
    verdict = wiring.judge(found(**{net: value}))
    assert verdict.passed is passed
    assert verdict.lines[-2].startswith(f"worst net {net}, {value:.2f} fF")


@pytest.mark.parametrize("first_out, out, worst", [
    (66.0, 150.0, "first_out"),   # 110 % against 100 %
    (60.0, 165.0, "OUT"),         # 100 % against 110 %
    (54.0, 120.0, "first_out"),   # 90 % against 80 %, though fewer fF
])
def test_worst_net_is_the_largest_share_of_its_limit(first_out, out, worst):
    verdict = wiring.judge(found(first_out=first_out, OUT=out))
    assert verdict.lines[-2].startswith(f"worst net {worst},")


def test_tail_has_no_limit():
    verdict = wiring.judge(found(tail=1000.0))
    assert verdict.passed
    assert any(line.startswith("tail wiring = 1000.00 fF") and "no limit" in line
               for line in verdict.lines)


# ---- Matched pair -----------------------------------------------------------

@pytest.mark.parametrize("inp, inn, passed", [
    (10.0,  8.9, False),   # INP larger by 1.1 fF against a bar of 1.0 fF
    ( 8.9, 10.0, False),   # INN larger
    (20.0, 18.1, True),    # 1.9 fF against 10 % of 20 fF
    ( 3.0,  2.1, True),    # 0.9 fF against the 1 fF floor
])
def test_input_pair_bar(inp, inn, passed):
    verdict = wiring.judge(found(INP=inp, INN=inn))
    assert verdict.passed is passed
    line = next(line for line in verdict.lines if line.startswith("INP - INN"))
    assert f"{inp - inn:+.2f} fF" in line
    assert line.endswith("PASS" if passed else "FAIL")


# ---- Inputs -----------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("none",             "does not exist"),
    ("empty",            "holds no .subckt"),
    ("no_subckt",        "holds no .subckt"),
    ("garbled_value",    "no SPICE number"),
    ("negative_value",   "negative"),
    ("field_count",      "has 5 fields, not 4"),
    ("missing_net",      "has no net load_gate"),
    ("no_parasitics",    "was it extracted with parasitics"),
    ("untied_substrate", "substrate is untied"),
    ("split_net",        "extracted with resistance"),
])
def test_bad_inputs_are_errors(case, message, tmp_path, capsys):
    if case in ("none", "empty"):
        path = tmp_path / f"{case}.spice"
        if case == "empty":
            path.write_text("")
    else:
        path = CASES / f"wiring_{case}.spice"
    assert wiring.main([str(path)]) == wiring.EXIT_ERROR
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


def test_other_subckt_is_an_error(capsys):
    code = wiring.main([str(CASES / "wiring_base.spice"), "--subckt", "folded_amp"])
    assert code == wiring.EXIT_ERROR
    assert "no subckt folded_amp (found other, miller_amp)" in capsys.readouterr().err


# ---- Command line -----------------------------------------------------------

def test_script_exits_with_fail_past_a_limit():
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "wiring_out_over.spice")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == wiring.EXIT_FAIL, run.stdout + run.stderr
    assert run.stdout.splitlines()[-2].startswith("worst net OUT, 150.01 fF")
    assert run.stdout.splitlines()[-1] == "wiring FAIL"
