#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ron_hand.py   Switch on-resistance against the kit model's channel
# -----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path
from typing import List, Sequence

import check_command
import ngspice_batch
from check_command import EXIT_ERROR, EXIT_FAIL, EXIT_PASS, CheckError, Verdict

# ---- Settings ---------------------------------------------------------------

PROJECT_ROOT      = Path(__file__).resolve().parent.parent
RUN_ROOT          = PROJECT_ROOT / "build" / "checks" / "ron_hand"
CORNER            = "tt"
TEMPERATURE_C     = 27.0
GATE_V            = 1.80
DRAIN_V           = 0.05
TOLERANCE_PERCENT = 20.0
FIGURE            = "spec.switch_ron"
DEVICE            = "M1"

# Diffusion contacts dominate the wiring: Magic extracts 185 ohm for each
# licon on N+ diffusion (the kit's Magic technology file, extract section).
# The switch generator draws one licon column on each terminal, and the cut
# count of a column follows licon.1, licon.2 and licon.5c. Metal, mcon and
# via1 are left out. They make the bench read about 1 ohm over the hand sum
# at the boost switch's size, which stays inside the tolerance.
LICON_OHM         = 185.0
LICON_SIZE_UM     = 0.17
LICON_SPACE_UM    = 0.17
LICON_END_UM      = 0.06

# The Newton, gmin and source stepping counts bound the operating point.
NEWTON_LIMIT      = 100
GMIN_STEPS        = 10
SOURCE_STEPS      = 10

BEGIN_MARK        = "ron_hand_begin"
END_MARK          = "ron_hand_end"


# ---- Judging ----------------------------------------------------------------

def judge(bench_ohm: float, channel_ohm: float, contact_ohm: float,
          tolerance_percent: float) -> Verdict:
    """Compare the bench's on-resistance with channel plus contacts."""
    if not math.isfinite(channel_ohm) or channel_ohm <= 0:
        raise CheckError(f"channel resistance {channel_ohm!r} is not positive")
    if not math.isfinite(contact_ohm) or contact_ohm < 0:
        raise CheckError(f"contact resistance {contact_ohm!r} is negative")
    if not math.isfinite(bench_ohm):
        raise CheckError(f"bench on-resistance {bench_ohm!r} is not a number")
    if not math.isfinite(tolerance_percent) or tolerance_percent <= 0:
        raise CheckError("tolerance must be a positive number")

    # A negative bench figure means current against the drive, so it fails.
    hand   = channel_ohm + contact_ohm
    error  = (bench_ohm / hand - 1.0) * 100.0
    passed = abs(error) <= tolerance_percent
    lines  = [
        f"bench ron_ohm = {bench_ohm:.4f} ohm",
        f"hand = {hand:.4f} ohm (channel VDS/ID {channel_ohm:.4f} ohm, "
        f"diffusion contacts {contact_ohm:.4f} ohm)",
        f"error {error:+.2f} % (limit {tolerance_percent:g} %)",
        "ron_hand PASS" if passed else "ron_hand FAIL",
    ]
    return Verdict(passed, lines)


# ---- Inputs -----------------------------------------------------------------

def read_bench_figure(report: Path, figure: str) -> float:
    """One row's figure from signoff's report.json."""
    if not report.is_file():
        raise CheckError(f"report {report} does not exist")
    try:
        data = json.loads(report.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"report {report} is not JSON: {error}") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise CheckError(f"report {report} has no figures section")
    if figure not in figures:
        raise CheckError(f"report {report} has no figure {figure}")
    value = figures[figure]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CheckError(f"figure {figure} is {value!r}, not a number")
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


def parameter(fields: Sequence[str], name: str) -> float:
    """One name=value parameter of an instance line, as a number."""
    for field in fields:
        key, _, value = field.partition("=")
        if key.lower() == name.lower() and value:
            try:
                return float(value)
            except ValueError:
                break
    raise CheckError(f"device line has no numeric {name}: {' '.join(fields)}")


def contact_resistance(fields: Sequence[str]) -> float:
    """Licon columns of drain and source in parallel, in ohm.

    The strip has nf fingers with sources at both ends, so nf / 2 drain and
    nf / 2 + 1 source contact columns, each as tall as one finger.
    """
    width   = parameter(fields, "W")
    fingers = parameter(fields, "nf")
    if fingers < 2 or fingers % 2 != 0:
        raise CheckError(f"nf = {fingers:g} is not an even finger count")
    finger_width = width / fingers
    per_column   = math.floor((finger_width - 2 * LICON_END_UM + LICON_SPACE_UM)
                              / (LICON_SIZE_UM + LICON_SPACE_UM) + 1e-9)
    if per_column < 1:
        raise CheckError(f"finger width {finger_width:g} um holds no licon")
    drain_columns  = fingers / 2
    source_columns = fingers / 2 + 1
    return (LICON_OHM / (per_column * drain_columns)
            + LICON_OHM / (per_column * source_columns))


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
               "with a hand calculation of channel and contacts.")

EPILOG = """\
The bench figure is the switch_ron row's figure in signoff's report.json.
That row runs at tt alone, on the extracted netlist with wiring. The hand value is the
channel resistance, VDS over the drain current of the kit model for the
device line of the netlist at VGS = 1.8 V, VDS = 50 mV, source and body at
ground, at tt and 27 C, plus the drain and source licon columns at 185 ohm
a cut. Exit 0 on PASS, 1 on FAIL, 2 on any error."""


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


def check(arguments: argparse.Namespace) -> Verdict:
    bench   = read_bench_figure(arguments.report, FIGURE)
    channel = channel_resistance(arguments.netlist, arguments.device)
    contact = contact_resistance(read_device(arguments.netlist, arguments.device))
    return judge(bench, channel, contact, arguments.tolerance)


def main(argv: Sequence[str]) -> int:
    return check_command.run("ron_hand", argument_parser(), argv, check)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
