#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# cap_hand.py   Reported MIM capacitance against extracted AC
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path
from typing import Dict, Sequence

import check_command
import ngspice_batch
from check_command import EXIT_ERROR, EXIT_FAIL, EXIT_PASS, CheckError, Verdict

# ---- Settings ---------------------------------------------------------------

PROJECT_ROOT      = Path(__file__).resolve().parent.parent
RUN_ROOT          = PROJECT_ROOT / "build" / "checks" / "cap_hand"
CORNER            = "tt"
TEMPERATURE_C     = 27.0
FREQUENCY_HZ      = 1e6
TOLERANCE_PERCENT = 10.0
FIGURE_PREFIX     = "capacitance_fF."


BEGIN_MARK        = "cap_hand_begin"
END_MARK          = "cap_hand_end"


# ---- Judging ----------------------------------------------------------------

def judge(reported_fF: Dict[str, float], simulated_fF: Dict[str, float],
          tolerance_percent: float) -> Verdict:
    """Compare each group's reported capacitance with the simulated one."""
    if not reported_fF:
        raise CheckError("no group capacitance to compare")
    if sorted(reported_fF) != sorted(simulated_fF):
        raise CheckError(f"groups differ: reported {sorted(reported_fF)}, "
                         f"simulated {sorted(simulated_fF)}")
    if not math.isfinite(tolerance_percent) or tolerance_percent <= 0:
        raise CheckError("tolerance must be a positive number")

    # Per-group error, worst last
    lines  = []
    worst  = None
    for group in reported_fF:
        reported  = reported_fF[group]
        simulated = simulated_fF[group]
        if not math.isfinite(reported) or reported <= 0:
            raise CheckError(f"reported capacitance of {group} is {reported!r}")
        error = (simulated / reported - 1.0) * 100.0
        if not math.isfinite(error):
            raise CheckError(f"simulated capacitance of {group} is {simulated!r}")
        lines.append(f"{group} reported = {reported:.2f} fF, "
                     f"simulated = {simulated:.2f} fF, error {error:+.2f} %")
        if worst is None or abs(error) > abs(worst[1]):
            worst = (group, error)

    passed = abs(worst[1]) <= tolerance_percent
    lines.append(f"worst group {worst[0]}, error {worst[1]:+.2f} % "
                 f"(limit {tolerance_percent:g} %)")
    lines.append("cap_hand PASS" if passed else "cap_hand FAIL")
    return Verdict(passed, lines)


# ---- Inputs -----------------------------------------------------------------

REPORT_LINE = re.compile(r"^(\S+) (\S+)$")


def read_report(path: Path) -> Dict[str, float]:
    """Group capacitances from the generator's report, in fF."""
    if not path.is_file():
        raise CheckError(f"report {path} does not exist")
    groups = {}
    for line in path.read_text(encoding="ascii", errors="replace").splitlines():
        match = REPORT_LINE.match(line.strip())
        if match is None:
            raise CheckError(f"report line {line!r} is garbled")
        key, text = match.groups()
        if not key.startswith(FIGURE_PREFIX):
            continue
        try:
            value = float(text)
        except ValueError:
            raise CheckError(f"report line {line!r} holds no number") from None
        groups[key[len(FIGURE_PREFIX):].upper()] = value
    if not groups:
        raise CheckError(f"report {path} holds no {FIGURE_PREFIX}* figure")
    return groups


def read_ports(netlist: Path) -> tuple:
    """Name and ports of the netlist's first subcircuit."""
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} does not exist")
    lines = netlist.read_text(encoding="ascii", errors="replace").splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            header = fields[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                header += follow[1:].split()
            return fields[1], [p for p in header if "=" not in p]
    raise CheckError(f"netlist {netlist} holds no .subckt")


# ---- Simulation -------------------------------------------------------------

def deck_text(netlist: Path, subckt: str, ports: Sequence[str], group: str,
              library: Path) -> str:
    """AC deck: 1 V on the group's net, every other port at AC ground."""
    cards = [
        f"* cap_hand  {subckt}  group {group}  {CORNER} {TEMPERATURE_C:g} C",
        f'.lib "{library}" {CORNER}',
        f'.include "{netlist.resolve()}"',
        f".temp {TEMPERATURE_C:g}",
        "",
        f"xarray {' '.join(ports)} {subckt}",
    ]
    for port in ports:
        drive = "dc 0 ac 1" if port.upper() == group else "dc 0"
        cards.append(f"v_{port.lower():<10} {port:<10} 0  {drive}")
    cards += [
        "",
        ".control",
        "set numdgt=10",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        # current flows out of the source's plus terminal into the array
        f"let capacitance_ff = -imag(i(v_{group.lower()})) / "
        f"(2 * pi * {FREQUENCY_HZ:g}) * 1e15",
        f"echo {BEGIN_MARK}",
        "print capacitance_ff",
        f"echo {END_MARK}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(cards) + "\n"


def simulate(netlist: Path, groups: Sequence[str]) -> Dict[str, float]:
    """Each group's capacitance to all other ports, in fF."""
    subckt, ports = read_ports(netlist)
    missing = [g for g in groups if g not in [p.upper() for p in ports]]
    if missing:
        raise CheckError(f"subckt {subckt} has no port for group {missing}")
    library = ngspice_batch.model_library()
    result  = {}
    for group in groups:
        deck      = deck_text(netlist, subckt, ports, group, library)
        stdout, _ = ngspice_batch.run_deck(deck, RUN_ROOT, f"{subckt}-{group}")
        values    = ngspice_batch.parse_output(stdout, ["capacitance_ff"],
                                               BEGIN_MARK, END_MARK)
        result[group] = values["capacitance_ff"]
    return result


# ---- Command line -----------------------------------------------------------

DESCRIPTION = ("Compare each group capacitance that lisma reports for a MIM "
               "array with an ngspice AC run of the extracted cell.")

EPILOG = """\
The report is build/report/CELL.txt from `lisma build`, and the extracted
netlist is build/extracted/CELL.spice from `signoff extract`. Each group's
net is driven with 1 V at 1 MHz at tt and 27 C, every other port is held at
AC ground, and the capacitance is the imaginary current over 2 pi f. The
simulated value includes the wiring that extraction found, so it is
expected a little above the reported one. Exit 0 on PASS, 1 on FAIL, 2 on
any error."""


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="cap_hand.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("report", type=Path,
                        help="generator report, for example build/report/cap_2x2.txt")
    parser.add_argument("extracted", type=Path,
                        help="extracted netlist, for example build/extracted/cap_2x2.spice")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PERCENT,
                        help=f"allowed error in percent, default {TOLERANCE_PERCENT:g}")
    return parser


def check(arguments: argparse.Namespace) -> Verdict:
    reported  = read_report(arguments.report)
    simulated = simulate(arguments.extracted, list(reported))
    return judge(reported, simulated, arguments.tolerance)


def main(argv: Sequence[str]) -> int:
    return check_command.run("cap_hand", argument_parser(), argv, check)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
