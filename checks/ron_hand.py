#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ron_hand.py   Switch on-resistance against the kit model's channel
# -----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path
from typing import List, NamedTuple, Sequence

import ngspice_batch
from ngspice_batch import CheckError

# ---- Settings ---------------------------------------------------------------

PROJECT_ROOT      = Path(__file__).resolve().parent.parent
RUN_ROOT          = PROJECT_ROOT / "build" / "checks" / "ron_hand"
CORNER            = "tt"
TEMPERATURE_C     = 27.0
GATE_V            = 1.80
DRAIN_V           = 0.05
TOLERANCE_PERCENT = 20.0
FIGURE            = "ron.ron_ohm"
DEVICE            = "M1"

# The Newton, gmin and source stepping counts bound the operating point.
NEWTON_LIMIT      = 100
GMIN_STEPS        = 10
SOURCE_STEPS      = 10

BEGIN_MARK        = "ron_hand_begin"
END_MARK          = "ron_hand_end"

EXIT_PASS         = 0
EXIT_FAIL         = 1
EXIT_ERROR        = 2


# ---- Judging ----------------------------------------------------------------

class Verdict(NamedTuple):
    passed: bool
    lines:  List[str]


def judge(bench_ohm: float, channel_ohm: float,
          tolerance_percent: float) -> Verdict:
    """Compare the bench's on-resistance with the channel resistance."""
    if not math.isfinite(channel_ohm) or channel_ohm <= 0:
        raise CheckError(f"channel resistance {channel_ohm!r} is not positive")
    if not math.isfinite(bench_ohm):
        raise CheckError(f"bench on-resistance {bench_ohm!r} is not a number")
    if not math.isfinite(tolerance_percent) or tolerance_percent <= 0:
        raise CheckError("tolerance must be a positive number")

    # A negative bench figure means current against the drive, so it fails.
    error  = (bench_ohm / channel_ohm - 1.0) * 100.0
    passed = abs(error) <= tolerance_percent
    lines  = [
        f"bench ron_ohm = {bench_ohm:.4f} ohm",
        f"channel VDS/ID = {channel_ohm:.4f} ohm",
        f"wiring share = {bench_ohm - channel_ohm:+.4f} ohm, "
        f"error {error:+.2f} % (limit {tolerance_percent:g} %)",
        "ron_hand PASS" if passed else "ron_hand FAIL",
    ]
    return Verdict(passed, lines)


# ---- Inputs -----------------------------------------------------------------

def read_bench_figure(report: Path, figure: str, corner: str) -> float:
    """The bench figure at one corner from signoff's report.json."""
    if not report.is_file():
        raise CheckError(f"report {report} does not exist")
    try:
        data = json.loads(report.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"report {report} is not JSON: {error}") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise CheckError(f"report {report} has no figures section")
    key = f"{figure}@{corner}"
    if key not in figures:
        raise CheckError(f"report {report} has no figure {key}")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CheckError(f"figure {key} is {value!r}, not a number")
    return float(value)


def read_device(netlist: Path, device: str) -> List[str]:
    """The instance line of one device, as fields."""
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} does not exist")
    found = []
    for line in netlist.read_text(encoding="ascii", errors="replace").splitlines():
        fields = line.split()
        if fields and fields[0].upper() == f"X{device.upper()}":
            found.append(fields)
    if len(found) != 1:
        raise CheckError(f"netlist {netlist} has {len(found)} lines for "
                         f"device {device}, not one")
    fields = found[0]
    if len(fields) < 6 or not fields[5].startswith("sky130_fd_pr__nfet"):
        raise CheckError(f"device {device} is not a kit NMOS: {' '.join(fields)}")
    return fields


# ---- Simulation -------------------------------------------------------------

def deck_text(fields: Sequence[str], library: Path) -> str:
    """Operating point of the bare device at the bench's bias."""
    model, parameters = fields[5], " ".join(fields[6:])
    cards = [
        f"* ron_hand  {model}  {CORNER} {TEMPERATURE_C:g} C",
        f'.lib "{library}" {CORNER}',
        f".temp {TEMPERATURE_C:g}",
        f".option itl1={NEWTON_LIMIT} gminsteps={GMIN_STEPS} "
        f"srcsteps={SOURCE_STEPS}",
        "",
        f"xdevice  d  g  0  0  {model} {parameters}",
        f"vdrain   d  0  dc {DRAIN_V:g}",
        f"vgate    g  0  dc {GATE_V:g}",
        "",
        ".control",
        "set numdgt=10",
        "op",
        # current leaves vdrain's plus terminal into the drain
        f"let channel_ohm = {DRAIN_V:g} / (-i(vdrain))",
        f"echo {BEGIN_MARK}",
        "print channel_ohm",
        f"echo {END_MARK}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(cards) + "\n"


def channel_resistance(netlist: Path, device: str) -> float:
    fields    = read_device(netlist, device)
    deck      = deck_text(fields, ngspice_batch.model_library())
    stdout, _ = ngspice_batch.run_deck(deck, RUN_ROOT, device.lower())
    values    = ngspice_batch.parse_output(stdout, ["channel_ohm"],
                                           BEGIN_MARK, END_MARK)
    return values["channel_ohm"]


# ---- Command line -----------------------------------------------------------

DESCRIPTION = ("Compare the switch's on-resistance from the signoff ron bench "
               "with VDS/ID of its kit device alone at the same bias.")

EPILOG = """\
The bench figure is read from signoff's report.json at tt, where it was
simulated on the extracted netlist with wiring. The hand value is VDS over
the drain current of the kit model for the device line of the netlist, with
VGS = 1.8 V, VDS = 50 mV, source and body at ground, at tt and 27 C. The
difference is the wiring's share. Exit 0 on PASS, 1 on FAIL, 2 on any
error."""


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="ron_hand.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("report", type=Path,
                        help="signoff report, for example build/signoff/primitives/report.json")
    parser.add_argument("netlist", type=Path,
                        help="switch netlist, for example build/spice/switch_boost.spice")
    parser.add_argument("--device", default=DEVICE,
                        help=f"active device name, default {DEVICE}")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PERCENT,
                        help=f"allowed error in percent, default {TOLERANCE_PERCENT:g}")
    return parser


def main(argv: Sequence[str]) -> int:
    # argparse exits on a usage error or on --help; both become return codes.
    try:
        arguments = argument_parser().parse_args(argv)
    except SystemExit as exit:
        return EXIT_PASS if exit.code == 0 else EXIT_ERROR
    try:
        bench   = read_bench_figure(arguments.report, FIGURE, CORNER)
        channel = channel_resistance(arguments.netlist, arguments.device)
        verdict = judge(bench, channel, arguments.tolerance)
    except CheckError as error:
        print(f"ron_hand error: {error}", file=sys.stderr)
        return EXIT_ERROR
    print("\n".join(verdict.lines))
    return EXIT_PASS if verdict.passed else EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
