# -----------------------------------------------------------------------------
# test_compare.py   Tolerances, flattening and inputs of the netlist comparison
# -----------------------------------------------------------------------------

import os
import stat
import sys
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CASES        = Path(__file__).resolve().parent / "cases"
SCRIPT       = PROJECT_ROOT / "checks" / "compare.py"

sys.path.insert(0, str(SCRIPT.parent))
import compare  # noqa: E402
from check_command import CheckError  # noqa: E402

BASE = {"gain_db": 80.0, "ugbw_mhz": 8.0, "pm_deg": 65.0, "idd_ua": 80.0,
        "offset_mv": -0.2, "psrr_db": 85.0}


def figures(**changes):
    """Figures at every corner of the comparison, with some changed."""
    result = {corner: dict(BASE) for corner in compare.CORNERS}
    for key, value in changes.items():
        figure, corner = key.rsplit("__", 1)
        result[corner][figure] = value
    return result


def case(name):
    return (CASES / name).read_text(encoding="ascii")


def tolerance_of(figure):
    return next(t for t in compare.TOLERANCES if t.figure == figure)


# ---- Tolerances -------------------------------------------------------------

def test_equal_netlists_pass():
    verdict = compare.judge_figures(figures(), figures())
    assert verdict.passed
    assert verdict.lines[-1] == "figures PASS"


@pytest.mark.parametrize("tolerance", compare.TOLERANCES,
                         ids=lambda t: t.figure)
def test_just_inside_each_tolerance_passes(tolerance):
    base = BASE[tolerance.figure]
    step = abs(base) * tolerance.limit / 100 if tolerance.relative \
        else tolerance.limit
    rust = figures(**{f"{tolerance.figure}__ss_hot": base + 0.99 * step})
    assert compare.judge_figures(rust, figures()).passed


@pytest.mark.parametrize("tolerance", compare.TOLERANCES,
                         ids=lambda t: t.figure)
def test_just_past_each_tolerance_fails(tolerance):
    base = BASE[tolerance.figure]
    step = abs(base) * tolerance.limit / 100 if tolerance.relative \
        else tolerance.limit
    rust = figures(**{f"{tolerance.figure}__ss_hot": base - 1.01 * step})
    verdict = compare.judge_figures(rust, figures())
    assert not verdict.passed
    assert verdict.lines[-1] == "figures FAIL"
    differs = [line for line in verdict.lines if line.endswith("DIFFERS")]
    assert len(differs) == 1
    assert differs[0].split()[:2] == [tolerance.figure, "ss_hot"]


def test_limit_itself_passes():
    rust = figures(gain_db__tt=80.1)
    assert compare.judge_figures(rust, figures()).passed


def test_relative_difference_is_taken_of_xschem():
    # 101 against 100 is 1.0 % of xschem's figure and passes; 100 against
    # 99 is 1.0101 % of xschem's and fails, though the gap is the same.
    at_limit = compare.judge_figures(figures(idd_ua__tt=101.0),
                                     figures(idd_ua__tt=100.0))
    past     = compare.judge_figures(figures(idd_ua__tt=100.0),
                                     figures(idd_ua__tt=99.0))
    assert at_limit.passed
    assert not past.passed


def test_zero_xschem_figure_for_a_relative_tolerance_is_an_error():
    with pytest.raises(CheckError, match="is 0 in the xschem netlist"):
        compare.judge_figures(figures(), figures(ugbw_mhz__ff_cold=0.0))


# ---- Worst corner -----------------------------------------------------------

def worst_line(verdict, figure):
    return next(line for line in verdict.lines
                if line.startswith(f"worst {figure} "))


def test_worst_corner_first_order():
    rust = figures(pm_deg__tt=65.3, pm_deg__ff_cold=65.1)
    line = worst_line(compare.judge_figures(rust, figures()), "pm_deg")
    assert line == "worst pm_deg at tt: 0.30000 deg of 0.5 deg"


def test_worst_corner_other_order():
    rust = figures(pm_deg__tt=65.1, pm_deg__ff_cold=65.3)
    line = worst_line(compare.judge_figures(rust, figures()), "pm_deg")
    assert line == "worst pm_deg at ff_cold: 0.30000 deg of 0.5 deg"


def test_worst_corner_counts_either_sign():
    rust = figures(offset_mv__tt=-0.23, offset_mv__ss_hot=-0.16)
    line = worst_line(compare.judge_figures(rust, figures()), "offset_mv")
    assert line.startswith("worst offset_mv at ss_hot: 0.04000 mV")


# ---- Missing figures --------------------------------------------------------

def test_missing_corner_is_an_error():
    rust = figures()
    del rust["ff_cold"]
    with pytest.raises(CheckError, match="Rust netlist has no run at ff_cold"):
        compare.judge_figures(rust, figures())


def test_missing_figure_is_an_error():
    xschem = figures()
    del xschem["tt"]["psrr_db"]
    with pytest.raises(CheckError, match="xschem netlist's run at tt lacks psrr_db"):
        compare.judge_figures(figures(), xschem)


def test_no_corner_is_an_error():
    with pytest.raises(CheckError, match="no corner"):
        compare.judge_figures(figures(), figures(), corners=())


# ---- ngspice output ---------------------------------------------------------

def test_run_log_gives_every_figure():
    values = compare.read_run_log(case("compare_run_log.txt"))
    assert values == {"idd_ua": 80.4675, "offset_mv": -0.205072,
                      "gain_db": 83.6631, "ugbw_mhz": 8.57575,
                      "pm_deg": 66.6726, "psrr_db": 89.3375}


@pytest.mark.parametrize("old, new, message", [
    ("psrr_db = 89.3375\n", "", "lacks psrr_db"),
    ("gain_db = 83.6631", "gain_db = 83.66x31", "garbled"),
    ("pm_deg = 66.6726", "pm_deg = nan", "garbled|pm_deg = nan"),
    ("idd_ua = 80.4675\n", "idd_ua = 80.4675\nidd_ua = 80.4675\n", "twice"),
    ("gain_db = 83.6631\n",
     "Error: loop gain at DC is not positive, no negative feedback\n",
     "ngspice reported"),
    ("loop_unity_hz       =  8.575755e+06\n", "loop_unity_hz failed!\n",
     "ngspice reported"),
], ids=["missing", "garbled", "nan", "twice", "error", "failed_measure"])
def test_bad_run_log_is_an_error(old, new, message):
    text = case("compare_run_log.txt")
    assert old in text
    with pytest.raises(CheckError, match=message):
        compare.read_run_log(text.replace(old, new))


def test_empty_run_log_is_an_error():
    with pytest.raises(CheckError, match="lacks"):
        compare.read_run_log("")


def write_run(folder, cells_text, log_text):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells_text, encoding="ascii")
    (folder / "run.log").write_text(log_text, encoding="ascii")


def test_run_of_the_netlist_asked_for_is_read(tmp_path):
    netlist = case("compare_block.spice")
    write_run(tmp_path / "run", netlist.lower(), case("compare_run_log.txt"))
    assert compare.read_run(tmp_path / "run", netlist)["gain_db"] == 83.6631


def test_run_of_another_netlist_is_an_error(tmp_path):
    write_run(tmp_path / "run", case("compare_block_drawn.spice"),
              case("compare_run_log.txt"))
    with pytest.raises(CheckError, match="simulated subcircuits block_case, not"):
        compare.read_run(tmp_path / "run", case("compare_block.spice"))


def test_run_without_a_log_is_an_error(tmp_path):
    write_run(tmp_path / "run", case("compare_block.spice"), "")
    (tmp_path / "run" / "run.log").unlink()
    with pytest.raises(CheckError, match="left no"):
        compare.read_run(tmp_path / "run", case("compare_block.spice"))


def fake_tool(folder, name, code):
    """A stand-in for a tool on PATH that prints a line and exits with code."""
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\necho {name} stand-in\nexit {code}\n",
                    encoding="ascii")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.mark.parametrize("code, message", [
    (1, "exited with 1"),
    (0, "left no"),
], ids=["exit_code", "no_run"])
def test_stand_in_simulation_is_an_error(tmp_path, monkeypatch, code, message):
    tools = fake_tool(tmp_path / "bin", "signoff", code)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}/usr/bin:/bin")
    netlist = tmp_path / "netlist" / "miller_amp.spice"
    netlist.parent.mkdir()
    netlist.write_text(case("compare_block.spice"), encoding="ascii")
    with pytest.raises(CheckError, match=message):
        compare.simulate(netlist, "tt", tmp_path / "run")


def test_missing_signoff_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    netlist = tmp_path / "miller_amp.spice"
    netlist.write_text(case("compare_block.spice"), encoding="ascii")
    with pytest.raises(CheckError, match="signoff is not on PATH"):
        compare.simulate(netlist, "tt", tmp_path / "run")


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        compare.simulate(tmp_path / "miller_amp.spice", "tt", tmp_path / "run")


# ---- Flattening -------------------------------------------------------------

def flat_devices(text, top="block_case"):
    pins, devices = compare.flatten(compare.read_subcircuits(text), top)
    return pins, {device.name: device for device in devices}


def test_hierarchy_is_expanded_with_paths():
    pins, devices = flat_devices(case("compare_block.spice"))
    assert pins == ("A", "B", "OUT", "VSS")
    assert devices["Xhigh_M1"].nets == ("OUT", "B", "mid", "VSS")
    assert devices["Xmirror_M1"].nets == ("A", "A", "VSS", "VSS")
    assert devices["Xcap_C1"].nets == ("A", "OUT")
    assert len(devices) == 8


def test_switch_dummy_tied_to_s_is_dropped_after_flattening():
    # Design review R10: the dummy is written S S S VSS inside the switch.
    # Xlow ties S to VSS and Xhigh ties it to mid; both dummies go, and the
    # diode-connected mirror input stays.
    _, devices = flat_devices(case("compare_block.spice"))
    assert devices["Xlow_MDUMMY1"].nets == ("VSS", "VSS", "VSS", "VSS")
    assert devices["Xhigh_MDUMMY1"].nets == ("mid", "mid", "mid", "VSS")
    assert compare.shorted(devices["Xlow_MDUMMY1"])
    assert compare.shorted(devices["Xhigh_MDUMMY1"])
    assert not compare.shorted(devices["Xmirror_M1"])
    assert not compare.shorted(devices["Xcap_C1"])
    assert compare.shorted(devices["Xcap_C2"])


def test_flat_netlist_counts_kept_and_dropped():
    text, kept, dropped = compare.flat_netlist(case("compare_block.spice"),
                                               "block_case")
    assert (kept, dropped) == (5, 3)
    assert "MDUMMY" not in text
    assert text.splitlines()[1] == ".subckt block_case A B OUT VSS"


def test_inner_nets_of_two_instances_stay_apart():
    text = case("compare_block.spice").replace(
        "XM1 IN IN VSS VSS", "XM1 IN inner VSS VSS").replace(
        "XM2 OUT IN VSS VSS", "XM2 OUT inner VSS VSS")
    _, devices = flat_devices(text)
    assert devices["Xmirror_M1"].nets[1] == "mirror/inner"


@pytest.mark.parametrize("old, new, message", [
    (".ends block_case", "", "has no .ends"),
    ("Xmirror A OUT VSS mirror_case", "Xmirror A OUT mirror_case",
     "gives 2 nets to mirror_case, which has 3 pins"),
    ("XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1", "XC1 TOP BOT sky130_fd_pr__res_generic_m1",
     "neither a MOS nor a MIM"),
    ("XM1 IN IN VSS VSS sky130_fd_pr__nfet_01v8", "XM1 IN IN VSS sky130_fd_pr__nfet_01v8",
     "has 3 terminals, not 4"),
    ("Xcap A OUT cap_case", "Cpar A OUT 1f", "is not read"),
    (".subckt cap_case TOP BOT", ".subckt mirror_case TOP BOT", "defined twice"),
], ids=["no_ends", "pin_count", "unknown_model", "mos_terminals",
        "unread_line", "twice"])
def test_garbled_netlist_is_an_error(old, new, message):
    text = case("compare_block.spice")
    assert old in text
    with pytest.raises(CheckError, match=message):
        compare.flat_netlist(text.replace(old, new), "block_case")


def test_missing_top_is_an_error():
    with pytest.raises(CheckError, match="no subcircuit miller_amp"):
        compare.flat_netlist(case("compare_block.spice"))


def test_self_instance_is_an_error():
    text = case("compare_block.spice").replace(
        "Xcap A OUT cap_case", "Xcap A B OUT VSS block_case")
    with pytest.raises(CheckError, match="deeper than"):
        compare.flat_netlist(text, "block_case")


# ---- netgen report ----------------------------------------------------------

def test_unique_match_passes():
    verdict = compare.judge_netgen(case("compare_netgen_match.txt"))
    assert verdict.passed
    assert verdict.lines == ["netgen final result: Circuits match uniquely.",
                             "netgen PASS"]


def test_result_on_the_next_line_is_read():
    text = case("compare_netgen_match.txt").replace(
        "Final result: Circuits match uniquely.",
        "Final result: \nCircuits match uniquely.")
    assert compare.judge_netgen(text).passed


def test_property_error_fails():
    verdict = compare.judge_netgen(case("compare_netgen_property.txt"))
    assert not verdict.passed
    assert "netgen: L circuit1: 0.6   circuit2: 0.5   (delta=18.2%, cutoff=1%)" \
        in verdict.lines


def test_device_mismatch_fails():
    verdict = compare.judge_netgen(case("compare_netgen_mismatch.txt"))
    assert not verdict.passed
    assert verdict.lines[0] == \
        "netgen final result: Top level cell failed pin matching."


@pytest.mark.parametrize("old, new, message", [
    ("Final result: Circuits match uniquely.", "", "0 final results"),
    ("Final result: Circuits match uniquely.",
     "Final result: Circuits match uniquely.\nFinal result: Circuits match uniquely.",
     "2 final results"),
    ("Final result: Circuits match uniquely.\n.", "Final result:", "empty"),
], ids=["no_final", "two_finals", "empty_final"])
def test_unreadable_report_is_an_error(old, new, message):
    text = case("compare_netgen_match.txt")
    assert old in text
    with pytest.raises(CheckError, match=message):
        compare.judge_netgen(text.replace(old, new))


def test_garbled_final_result_fails():
    text = case("compare_netgen_match.txt").replace(
        "Circuits match uniquely.\n.", "Circuits mat")
    assert not compare.judge_netgen(text).passed


def test_missing_netgen_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="netgen is not on PATH"):
        compare.run_netgen(CASES / "compare_block_drawn.spice",
                           CASES / "compare_block_drawn.spice", tmp_path)


@pytest.mark.parametrize("code, message", [
    (0, "wrote no report"),
    (3, "netgen exited with 3"),
], ids=["no_report", "exit_code"])
def test_stand_in_netgen_is_an_error(tmp_path, monkeypatch, code, message):
    tools = fake_tool(tmp_path / "bin", "netgen", code)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}/usr/bin:/bin")
    with pytest.raises(CheckError, match=message):
        compare.run_netgen(CASES / "compare_block_drawn.spice",
                           CASES / "compare_block_drawn.spice", tmp_path)


# ---- netgen on the cases ----------------------------------------------------

def netgen_on(rust_case, tmp_path):
    """netgen on the flattened case against the drawn block."""
    text, _, _ = compare.flat_netlist(case(rust_case), "block_case")
    flat = tmp_path / "flat.spice"
    flat.write_text(text, encoding="ascii")
    return compare.judge_netgen(compare.run_netgen(
        flat, CASES / "compare_block_drawn.spice", tmp_path, "block_case"))


def test_flattened_block_matches_drawn_block(tmp_path):
    assert netgen_on("compare_block.spice", tmp_path).passed


def test_longer_switch_fails_netgen(tmp_path):
    verdict = netgen_on("compare_block_longer.spice", tmp_path)
    assert not verdict.passed
    assert any("circuit1: 0.6" in line for line in verdict.lines)


# ---- Folded amplifier -------------------------------------------------------

FOLDED = compare.BLOCKS["folded_amp"]

# Figures of the first run of `checks/compare.py --cell folded_amp` on commit
# 7ed4a36, the Rust netlist's first and the xschem netlist's second.
FOLDED_RUN = {
    "gain_db":   {"tt": (68.5185, 68.5168), "ss_hot": (66.4510, 66.4482),
                  "ff_cold": (69.9714, 69.9693)},
    "ugbw_mhz":  {"tt": (6.51076, 6.58368), "ss_hot": (5.35197, 5.42256),
                  "ff_cold": (8.20598, 8.28055)},
    "pm_deg":    {"tt": (60.5135, 60.7043), "ss_hot": (58.6628, 58.8772),
                  "ff_cold": (59.8233, 59.9816)},
    "idd_ua":    {"tt": (39.4339, 39.4327), "ss_hot": (39.4841, 39.4824),
                  "ff_cold": (39.6470, 39.6453)},
    "offset_mv": {"tt": (0.1076, 0.10759), "ss_hot": (0.11716, 0.11749),
                  "ff_cold": (0.11272, 0.11272)},
    "psrr_db":   {"tt": (71.1563, 71.1551), "ss_hot": (69.3594, 69.3578),
                  "ff_cold": (72.9735, 72.9716)},
}


def folded_figures(side):
    """The first folded run's figures of one netlist, 0 for Rust, 1 for xschem."""
    return {corner: {figure: values[corner][side]
                     for figure, values in FOLDED_RUN.items()}
            for corner in compare.CORNERS}


def test_folded_block_names_its_configuration_and_netlists():
    assert FOLDED == compare.Block(
        "folded_amp", Path("signoff/folded.toml"), "ac",
        Path("build/spice/folded_amp.spice"), Path("build/xschem/folded_amp.spice"),
        Path("build/compare/folded_amp"))
    assert compare.BLOCKS["miller_amp"].work == Path("build/compare")
    assert compare.argument_parser().parse_args([]).cell == "miller_amp"


@pytest.mark.parametrize("tolerance", compare.TOLERANCES, ids=lambda t: t.figure)
@pytest.mark.parametrize("share, passed", [(0.99, True), (-0.99, True),
                                           (1.01, False), (-1.01, False)],
                         ids=["inside_above", "inside_below", "past_above",
                              "past_below"])
def test_folded_tolerances(tolerance, share, passed):
    # Each figure of the folded xschem run moved at ff_cold by a share of its
    # tolerance, above and below.
    xschem = folded_figures(1)
    rust   = folded_figures(1)
    base   = xschem["ff_cold"][tolerance.figure]
    step   = abs(base) * tolerance.limit / 100 if tolerance.relative \
        else tolerance.limit
    rust["ff_cold"][tolerance.figure] = base + share * step
    verdict = compare.judge_figures(rust, xschem)
    assert verdict.passed is passed
    differs = [line.split()[:2] for line in verdict.lines if line.endswith("DIFFERS")]
    assert differs == ([] if passed else [[tolerance.figure, "ff_cold"]])


def test_folded_first_run_differs_in_unity_gain_frequency():
    verdict = compare.judge_figures(folded_figures(0), folded_figures(1))
    assert not verdict.passed
    differs = [line.split()[:2] for line in verdict.lines if line.endswith("DIFFERS")]
    assert differs == [["ugbw_mhz", "tt"], ["ugbw_mhz", "ss_hot"]]
    assert worst_line(verdict, "ugbw_mhz") == \
        "worst ugbw_mhz at ss_hot: 1.30178 % of 1 %"
    assert worst_line(verdict, "pm_deg") == \
        "worst pm_deg at ss_hot: 0.21440 deg of 0.5 deg"


def test_folded_run_of_the_miller_netlist_is_an_error(tmp_path):
    write_run(tmp_path / "run", case("compare_block.spice"),
              case("compare_run_log.txt"))
    with pytest.raises(CheckError, match="simulated subcircuits block_case"):
        compare.read_run(tmp_path / "run", case("compare_folded.spice"))


def test_folded_netlist_of_another_name_is_an_error(tmp_path):
    netlist = tmp_path / "miller_amp.spice"
    netlist.write_text(case("compare_folded.spice"), encoding="ascii")
    with pytest.raises(CheckError, match="is not named folded_amp.spice"):
        compare.simulate(netlist, "tt", tmp_path / "run", FOLDED)


def test_folded_simulation_runs_the_folded_configuration(tmp_path, monkeypatch):
    # A stand-in signoff that writes its arguments and leaves no run.
    tools = tmp_path / "bin"
    tools.mkdir()
    signoff = tools / "signoff"
    signoff.write_text(f'#!/bin/sh\necho "$@" > {tmp_path}/arguments\nexit 0\n',
                       encoding="ascii")
    signoff.chmod(signoff.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}/usr/bin:/bin")
    netlist = tmp_path / "netlist" / "folded_amp.spice"
    netlist.parent.mkdir()
    netlist.write_text(case("compare_folded.spice"), encoding="ascii")
    with pytest.raises(CheckError, match="left no"):
        compare.simulate(netlist, "ss_hot", tmp_path / "run", FOLDED)
    arguments = (tmp_path / "arguments").read_text(encoding="ascii").split()
    assert arguments[:8] == ["sim", "signoff/folded.toml", "ac", "--schematic",
                             "--corner", "ss_hot", "--samples", "0"]
    assert f"netlist_folder={netlist.parent}" in arguments


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "folded"], "invalid choice"),
    (["--cell"], "expected one argument"),
], ids=["unknown_cell", "no_cell"])
def test_bad_cell_is_an_error(arguments, message, capsys):
    assert compare.main(arguments) == compare.check_command.EXIT_ERROR
    assert message in capsys.readouterr().err


# ---- Folded flattening ------------------------------------------------------

def test_folded_cascode_cells_flatten_with_their_inner_nets():
    pins, devices = flat_devices(case("compare_folded.spice"), "folded_amp")
    assert pins == ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
    nets = {name: device.nets for name, device in devices.items()}
    assert nets["Xsinks_M1"]      == ("sinks/REFERENCE_MIDDLE", "nref", "VSS", "VSS")
    assert nets["Xsinks_M1C"]     == ("nref", "NCG", "sinks/REFERENCE_MIDDLE", "VSS")
    assert nets["Xsinks_M2"]      == ("X1", "nref", "VSS", "VSS")
    assert nets["Xsinks_M2C"]     == ("load_in", "NCG", "X1", "VSS")
    assert nets["Xsinks_M3C"]     == ("OUT", "NCG", "X2", "VSS")
    assert nets["Xsinks_MSTACK"]  == ("sinks/STACK_MIDDLE", "NCG", "VSS", "VSS")
    assert nets["Xsinks_MSTACKC"] == ("NCG", "NCG", "sinks/STACK_MIDDLE", "VSS")
    assert nets["Xload_M1"]       == ("load/REFERENCE_MIDDLE", "load_in", "VDD", "VDD")
    assert nets["Xload_M1C"]      == ("load_in", "PCG", "load/REFERENCE_MIDDLE", "VDD")
    assert nets["Xload_M2"]       == ("out_middle", "load_in", "VDD", "VDD")
    assert nets["Xload_M2C"]      == ("OUT", "PCG", "out_middle", "VDD")
    assert nets["Xload_MSTACK"]   == ("load/STACK_MIDDLE", "PCG", "VDD", "VDD")
    assert nets["Xload_MSTACKC"]  == ("PCG", "PCG", "load/STACK_MIDDLE", "VDD")
    assert nets["Xpair_M1"]       == ("X1", "INP", "tail", "tail")
    assert nets["Xbias_p_M4"]     == ("nref", "pbias", "VDD", "VDD")
    assert nets["Xbias_n_M3"]     == ("PCG", "IBIAS", "VSS", "VSS")
    assert len(devices) == 39


def test_folded_cascode_dummies_are_on_the_rail_and_dropped():
    _, devices = flat_devices(case("compare_folded.spice"), "folded_amp")
    rails = {"sinks": "VSS", "load": "VDD", "bias_n": "VSS", "bias_p": "VDD",
             "pair": "tail"}
    dummies = [device for name, device in devices.items() if "_MDUMMY" in name]
    cascode = sorted(device.name for device in dummies
                     if device.name.split("_MDUMMY")[1].startswith("C"))
    assert cascode == ["Xload_MDUMMYC1", "Xload_MDUMMYC2",
                       "Xsinks_MDUMMYC1", "Xsinks_MDUMMYC2"]
    assert len(dummies) == 16
    for device in dummies:
        rail = rails[device.name[1:].split("_MDUMMY")[0]]
        assert device.nets == (rail,) * 4, device.name
        assert compare.shorted(device), device.name
    # Diode-connected devices share drain and gate only, so they stay.
    for name in ("Xsinks_MSTACKC", "Xload_MSTACKC", "Xbias_n_M1", "Xbias_p_M1"):
        assert not compare.shorted(devices[name]), name


def test_folded_flat_netlist_counts_kept_and_dropped():
    text, kept, dropped = compare.flat_netlist(case("compare_folded.spice"),
                                               "folded_amp")
    assert (kept, dropped) == (23, 16)
    assert "MDUMMY" not in text
    assert text.splitlines()[1] == ".subckt folded_amp VDD VSS INP INN OUT IBIAS"
    assert "Xsinks_M1 sinks/REFERENCE_MIDDLE nref VSS VSS sky130_fd_pr__nfet_01v8" \
        in text


def test_folded_dummy_off_the_rail_is_kept():
    # A cascode dummy whose gate is on CG is no shorted device, so it stays
    # in the flat netlist and netgen must see it.
    text = case("compare_folded.spice")
    old  = "XMDUMMYC1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt"
    assert text.count(old) == 1
    _, kept, dropped = compare.flat_netlist(
        text.replace(old, "XMDUMMYC1 VSS CG VSS VSS sky130_fd_pr__nfet_01v8_lvt"),
        "folded_amp")
    assert (kept, dropped) == (24, 15)


@pytest.mark.parametrize("old, new, message", [
    ("Xsinks nref load_in OUT X1 X2 NCG VSS mirror_n_cascode",
     "Xsinks nref load_in OUT X1 X2 VSS mirror_n_cascode",
     "gives 6 nets to mirror_n_cascode, which has 7 pins"),
    (".ends mirror_p_cascode", "", ".subckt inside mirror_p_cascode"),
    ("Xload load_in OUT out_middle PCG VDD mirror_p_cascode",
     "Xload load_in OUT out_middle PCG VDD mirror_p_cascade",
     "neither a MOS nor a MIM"),
], ids=["pin_count", "no_ends", "unknown_cell"])
def test_garbled_folded_netlist_is_an_error(old, new, message):
    text = case("compare_folded.spice")
    assert old in text
    with pytest.raises(CheckError, match=message):
        compare.flat_netlist(text.replace(old, new), "folded_amp")


# ---- Folded netgen ----------------------------------------------------------

def folded_netgen(text, tmp_path):
    """netgen on a flattened folded netlist against the drawn one."""
    flat, _, _ = compare.flat_netlist(text, "folded_amp")
    path = tmp_path / "folded_amp_flat.spice"
    path.write_text(flat, encoding="ascii")
    return compare.judge_netgen(compare.run_netgen(
        path, CASES / "compare_folded_drawn.spice", tmp_path, "folded_amp"))


def test_flattened_folded_amp_matches_drawn_folded_amp(tmp_path):
    verdict = folded_netgen(case("compare_folded.spice"), tmp_path)
    assert verdict.passed, verdict.lines


def test_longer_load_cascode_fails_netgen(tmp_path):
    # The output cascode of the load drawn 2 um long in the Rust netlist alone.
    text = case("compare_folded.spice")
    old  = "XM2C OUT CG MIDDLE VDD sky130_fd_pr__pfet_01v8 W=12 L=1.5"
    assert text.count(old) == 1
    verdict = folded_netgen(text.replace(old, old.replace("L=1.5", "L=2")), tmp_path)
    assert not verdict.passed
    assert any("circuit1: 2" in line for line in verdict.lines), verdict.lines


def test_folded_dummy_off_the_rail_fails_netgen(tmp_path):
    text = case("compare_folded.spice").replace(
        "XMDUMMYC1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt",
        "XMDUMMYC1 VSS CG VSS VSS sky130_fd_pr__nfet_01v8_lvt")
    assert not folded_netgen(text, tmp_path).passed
