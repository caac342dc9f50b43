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

# ---- Blocks -----------------------------------------------------------------

# The arguments of the Makefile's two invocations in `make wiring-read`.
MILLER_ARGUMENTS = ["--subckt", "miller_amp",
                    "--net", "first_out:60", "--net", "load_gate:60",
                    "--net", "OUT:150", "--net", "tail",
                    "--coupled", "first_out", "OUT", "--matched", "INP", "INN"]
FOLDED_ARGUMENTS = ["--subckt", "folded_amp",
                    "--net", "X1", "--net", "X2", "--net", "load_in",
                    "--net", "OUT", "--net", "tail", "--matched", "INP", "INN"]


def block(arguments):
    """The block that a list of arguments names."""
    parsed = wiring.argument_parser().parse_args(["netlist.spice"] + arguments)
    return wiring.block_of(parsed.subckt, parsed.net, parsed.coupled, parsed.matched)


MILLER = block(MILLER_ARGUMENTS)
FOLDED = block(FOLDED_ARGUMENTS)


def read(case, named=MILLER):
    """Figures of tests/cases/wiring_CASE.spice."""
    netlist = wiring.read_netlist(CASES / f"wiring_{case}.spice", named.subckt)
    return wiring.figures(netlist, named)


def found(named=MILLER, **total_fF):
    """Figures with each named net's total on VSS, the rest at 5 fF."""
    to_supply = {net: {"VSS": total_fF.get(net, 5.0), "VDD": 0.0}
                 for net in named.reported}
    return wiring.Figures(to_supply, {net: 0.0 for net in named.reported},
                          0.0, 0)


def total(figures, net):
    return sum(figures.to_supply_fF[net].values())


# ---- Sums -------------------------------------------------------------------

def test_base_case_passes_with_out_worst():
    verdict = wiring.judge(read("base"), MILLER)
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
    verdict = wiring.judge(found(**{net: value}), MILLER)
    assert verdict.passed is passed
    assert verdict.lines[-2].startswith(f"worst net {net}, {value:.2f} fF")


@pytest.mark.parametrize("first_out, out, worst", [
    (66.0, 150.0, "first_out"),   # 110 % against 100 %
    (60.0, 165.0, "OUT"),         # 100 % against 110 %
    (54.0, 120.0, "first_out"),   # 90 % against 80 %, though fewer fF
])
def test_worst_net_is_the_largest_share_of_its_limit(first_out, out, worst):
    verdict = wiring.judge(found(first_out=first_out, OUT=out), MILLER)
    assert verdict.lines[-2].startswith(f"worst net {worst},")


def test_tail_has_no_limit():
    verdict = wiring.judge(found(tail=1000.0), MILLER)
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
    verdict = wiring.judge(found(INP=inp, INN=inn), MILLER)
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
    assert wiring.main([str(path)] + MILLER_ARGUMENTS) == wiring.EXIT_ERROR
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


def test_other_subckt_is_an_error(capsys):
    code = wiring.main([str(CASES / "wiring_base.spice")] + FOLDED_ARGUMENTS)
    assert code == wiring.EXIT_ERROR
    assert "no subckt folded_amp (found other, miller_amp)" in capsys.readouterr().err


# ---- Folded amplifier -------------------------------------------------------

FOLDED_NETS = ("X1", "X2", "load_in", "OUT", "tail", "INP", "INN")


def test_folded_case_reports_every_net_with_no_limit(capsys):
    assert wiring.main([str(CASES / "wiring_folded.spice")] + FOLDED_ARGUMENTS) \
        == wiring.EXIT_PASS
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"wiring of folded_amp in {CASES / 'wiring_folded.spice'}"
    assert [line.split()[0] for line in lines[1:8]] == list(FOLDED_NETS)
    assert all(", no limit;" in line for line in lines[1:8])
    assert lines[1] == ("X1 wiring = 41.50 fF (VSS 40.00, VDD 1.50), no limit; "
                        "8.00 fF to other nets, not counted")
    assert not any("coupling" in line for line in lines)
    assert lines[8] == "0 MIM units (sky130_fd_pr__cap_mim_m3_1), not wiring"
    assert lines[9] == ("INP - INN = 5.00 - 5.50 = -0.50 fF (bar 1.00 fF, 10 % of "
                        "the larger or 1 fF) PASS")
    assert lines[10] == "no net has a limit; 7 nets reported only"
    assert lines[11] == "wiring PASS"


def test_folded_sums_count_vss_and_vdd_only():
    # X1 also has 6 fF to load_in and 2 fF to an inner net of the sinks, X2
    # 4 fF to OUT and OUT 3 fF to out_middle; none of it may reach the sums.
    figures = read("folded", FOLDED)
    assert figures.to_supply_fF["X1"] == {"VSS": 40.0, "VDD": 1.5}
    assert total(figures, "X2") == 36.5
    assert figures.to_supply_fF["load_in"] == {"VSS": 20.0, "VDD": 50.0}
    assert total(figures, "OUT") == 60.0
    assert total(figures, "tail") == 15.0
    assert total(figures, "INN") == 5.5
    assert figures.to_signal_fF["X1"] == pytest.approx(8.0)
    assert figures.to_signal_fF["OUT"] == pytest.approx(7.0)
    assert figures.mim_units == 0


def test_folded_net_with_no_limit_never_fails():
    verdict = wiring.judge(found(FOLDED, OUT=1000.0, X1=500.0), FOLDED)
    assert verdict.passed
    assert any(line.startswith("OUT wiring = 1000.00 fF") and "no limit" in line
               for line in verdict.lines)


@pytest.mark.parametrize("case, line", [
    ("inp_over", "INP - INN = 6.01 - 5.00 = +1.01 fF (bar 1.00 fF"),
    ("inn_over", "INP - INN = 5.00 - 6.01 = -1.01 fF (bar 1.00 fF"),
])
def test_folded_pair_just_past_the_floor_fails(case, line, capsys):
    code = wiring.main([str(CASES / f"wiring_folded_{case}.spice")] + FOLDED_ARGUMENTS)
    assert code == wiring.EXIT_FAIL
    lines = capsys.readouterr().out.splitlines()
    pair  = next(text for text in lines if text.startswith("INP - INN"))
    assert pair.startswith(line)
    assert pair.endswith("FAIL")
    assert lines[-1] == "wiring FAIL"


@pytest.mark.parametrize("inp, inn, passed", [
    (20.0,  17.99, False),   # INP larger by 2.01 fF against 10 % of 20 fF
    (17.99, 20.0,  False),   # INN larger
    (20.0,  18.0,  True),    # 2.00 fF, on the bar
    (18.0,  20.0,  True),
    ( 6.0,   5.0,  True),    # 1.00 fF, on the floor
    ( 5.0,   6.0,  True),
])
def test_folded_pair_bar(inp, inn, passed):
    verdict = wiring.judge(found(FOLDED, INP=inp, INN=inn), FOLDED)
    assert verdict.passed is passed
    line = next(line for line in verdict.lines if line.startswith("INP - INN"))
    assert line.endswith("PASS" if passed else "FAIL")
    assert verdict.lines[-1] == ("wiring PASS" if passed else "wiring FAIL")


@pytest.mark.parametrize("old, new, message", [
    ("load_in", "load_input", "has no net load_in"),
    ("Cw4 X2 VSS 3.5e-14", "Cw4 X2 VSS 3.5e-1x4", "no SPICE number"),
    ("Cw9 OUT VSS 3e-14", "Cw9 OUT VSS 3e-14 1", "has 5 fields, not 4"),
    (".subckt folded_amp", ".subckt folded", "no subckt folded_amp"),
], ids=["missing_net", "garbled_value", "field_count", "other_subckt"])
def test_folded_bad_inputs_are_errors(old, new, message, tmp_path, capsys):
    text = (CASES / "wiring_folded.spice").read_text(encoding="ascii")
    assert old in text
    path = tmp_path / "folded_amp.spice"
    path.write_text(text.replace(old, new), encoding="ascii")
    assert wiring.main([str(path)] + FOLDED_ARGUMENTS) == wiring.EXIT_ERROR
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


def test_folded_missing_file_is_an_error(tmp_path, capsys):
    code = wiring.main([str(tmp_path / "folded_amp.spice")] + FOLDED_ARGUMENTS)
    assert code == wiring.EXIT_ERROR
    assert "does not exist" in capsys.readouterr().err


# ---- Arguments --------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    ([],                                            "--subckt"),
    (["--subckt", "folded_amp"],                    "no net is named"),
    (["--subckt", "", "--net", "X1:60"],            "no subckt is named"),
    (["--subckt", "folded_amp", "--net", "X1:abc"], "is no number of fF"),
    (["--subckt", "folded_amp", "--net", "X1:60:70"], "is no number of fF"),
    (["--subckt", "folded_amp", "--net", "X1:"],    "is no number of fF"),
    (["--subckt", "folded_amp", "--net", "X1:-5"],  "must be a positive number"),
    (["--subckt", "folded_amp", "--net", "X1:0"],   "must be a positive number"),
    (["--subckt", "folded_amp", "--net", "X1:inf"], "must be a positive number"),
    (["--subckt", "folded_amp", "--net", "X1:nan"], "must be a positive number"),
    (["--subckt", "folded_amp", "--net", ":60"],    "names no net"),
    (["--subckt", "folded_amp", "--net", "X1:60", "--net", "x1"], "named twice"),
    (["--subckt", "folded_amp", "--net", "VSS:60"], "is a supply net"),
    (["--subckt", "folded_amp", "--net", "X1", "--matched", "INP", "VDD"],
     "is a supply net"),
    (["--subckt", "folded_amp", "--net", "X1", "--matched", "INP"],
     "expected 2 arguments"),
    (["--subckt", "folded_amp", "--net", "X1", "--matched", "INP", "inp"],
     "two different nets"),
    (["--subckt", "folded_amp", "--net", "X1:60", "--coupled", "OUT", "OUT"],
     "two different nets"),
    (["--subckt", "folded_amp", "--net", "X1", "--net", "OUT"],
     "nothing would be judged"),
    (["--subckt", "folded_amp", "--net", "X1", "--limit", "60"],
     "unrecognized arguments"),
], ids=["no_subckt", "no_net", "empty_subckt", "word_limit", "two_limits",
        "empty_limit", "negative_limit", "zero_limit", "infinite_limit",
        "nan_limit", "no_name", "twice", "supply_net", "supply_pair",
        "half_pair", "same_pair", "same_coupled", "nothing_judged",
        "unknown_option"])
def test_bad_arguments_are_errors(arguments, message, capsys):
    code = wiring.main([str(CASES / "wiring_folded.spice")] + arguments)
    assert code == wiring.EXIT_ERROR
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


def test_miller_limits_come_from_the_arguments(capsys):
    # The same netlist against a 40 fF limit on OUT, given on the command line.
    arguments = [a if a != "OUT:150" else "OUT:40" for a in MILLER_ARGUMENTS]
    assert wiring.main([str(CASES / "wiring_base.spice")] + arguments) \
        == wiring.EXIT_FAIL
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2].startswith("worst net OUT, 100.00 fF = 250.00 % of its 40 fF limit")


# ---- Command line -----------------------------------------------------------

def test_script_exits_with_fail_past_a_limit():
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "wiring_out_over.spice")]
                         + MILLER_ARGUMENTS, capture_output=True, text=True, timeout=60)
    assert run.returncode == wiring.EXIT_FAIL, run.stdout + run.stderr
    assert run.stdout.splitlines()[-2].startswith("worst net OUT, 150.01 fF")
    assert run.stdout.splitlines()[-1] == "wiring FAIL"
