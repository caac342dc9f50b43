#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# output_resistance.py   Cascode mirror output resistance, DC slope against AC
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path
from typing import List, NamedTuple, Sequence

import check_command
import ngspice_batch
import spice_text
from check_command import EXIT_ERROR, EXIT_FAIL, EXIT_PASS, CheckError, Verdict

# ---- Settings ---------------------------------------------------------------

PROJECT_ROOT      = Path(__file__).resolve().parent.parent
RUNS              = PROJECT_ROOT / "build" / "hand" / "output_resistance"
NETLISTS          = PROJECT_ROOT / "build" / "spice"
CORNERS           = "tt,ss_hot,ff_cold"
TOLERANCE_PERCENT = 10.0
DC_SUFFIX         = "_rout_dc_mohm"
AC_SUFFIX         = "_rout_ac_mohm"

# A cascode mirror names its outputs OUT, or OUT1 to OUTn.
OUTPUT_PORT       = re.compile(r"OUT\d*", re.IGNORECASE)
CORNER_NAME       = re.compile(r"[A-Za-z0-9_]+")


class Resistance(NamedTuple):
    cell:    str
    corner:  str
    output:  str
    dc_mohm: float
    ac_mohm: float


# ---- Judging ----------------------------------------------------------------

def judge(resistances: Sequence[Resistance],
          tolerance_percent: float) -> Verdict:
    """Hold each output's DC slope and AC impedance within the tolerance.

    The spread is the larger resistance over the smaller less one, so the
    rule is the same whichever of the two is larger.
    """
    if not resistances:
        raise CheckError("no output resistance to judge")
    if not math.isfinite(tolerance_percent) or tolerance_percent <= 0:
        raise CheckError("tolerance must be a positive number")
    for item in resistances:
        if not (math.isfinite(item.dc_mohm) and math.isfinite(item.ac_mohm)):
            raise CheckError(f"{item.cell} {item.corner} {item.output}: "
                             "resistance is not a number")

    # One line an output
    cell_width   = max(len(item.cell) for item in resistances)
    corner_width = max(len(item.corner) for item in resistances)
    output_width = max(len(item.output) for item in resistances)
    lines  = []
    passed = True
    for item in resistances:
        where = (f"{item.cell:<{cell_width}}  {item.corner:<{corner_width}}  "
                 f"{item.output:<{output_width}}  DC {item.dc_mohm:10.4f} Mohm"
                 f"  AC {item.ac_mohm:10.4f} Mohm")
        if item.dc_mohm <= 0 or item.ac_mohm <= 0:
            passed = False
            lines.append(f"{where}  not positive  FAIL")
            continue
        spread = (max(item.dc_mohm, item.ac_mohm)
                  / min(item.dc_mohm, item.ac_mohm) - 1.0) * 100.0
        if item.ac_mohm > item.dc_mohm:
            order = "AC above DC"
        elif item.dc_mohm > item.ac_mohm:
            order = "DC above AC"
        else:
            order = "AC equals DC"
        inside = spread <= tolerance_percent
        passed = passed and inside
        lines.append(f"{where}  {order} by {spread:5.2f} % "
                     f"(limit {tolerance_percent:g} %)  "
                     f"{'PASS' if inside else 'FAIL'}")
    lines.append("output_resistance PASS" if passed else "output_resistance FAIL")
    return Verdict(passed, lines)


# ---- Inputs -----------------------------------------------------------------

def read_outputs(netlist: Path, cell: str) -> List[str]:
    """The output ports of the cell's subcircuit, as figure prefixes."""
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} of cell {cell} does not exist")
    text    = netlist.read_text(encoding="ascii", errors="replace")
    headers = []
    for _, line in spice_text.logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            headers.append(fields)
    if len(headers) != 1:
        raise CheckError(f"netlist {netlist} has {len(headers)} subcircuits "
                         f"{cell}, not one")
    ports   = [field for field in headers[0][2:] if "=" not in field]
    outputs = [port.lower() for port in ports if OUTPUT_PORT.fullmatch(port)]
    if not outputs:
        raise CheckError(f"subcircuit {cell} in {netlist} has no port OUT or OUTn")
    return outputs


def run_log(runs: Path, cell: str, corner: str) -> Path:
    """The log that `signoff sim` leaves for the cell's bench at a corner."""
    return runs / "spec" / cell / corner / "run.log"


def read_resistances(runs: Path, netlists: Path, cells: Sequence[str],
                     corners: Sequence[str]) -> List[Resistance]:
    """Both resistances of every output of every cell at every corner."""
    if not cells:
        raise CheckError("no cell was named")
    if not corners:
        raise CheckError("no corner was named")
    for kind, names in (("cell", cells), ("corner", corners)):
        doubled = sorted({name for name in names if list(names).count(name) > 1})
        if doubled:
            raise CheckError(f"{kind} {', '.join(doubled)} named twice")

    resistances = []
    for cell in cells:
        outputs = read_outputs(netlists / f"{cell}.spice", cell)
        names   = [output + suffix for output in outputs
                   for suffix in (DC_SUFFIX, AC_SUFFIX)]
        for corner in corners:
            log = run_log(runs, cell, corner)
            if not log.is_file():
                raise CheckError(f"run log {log} of bench {cell} at {corner} "
                                 "does not exist")
            text = log.read_text(encoding="utf-8", errors="replace")
            try:
                values = ngspice_batch.read_figures(text, names)
            except CheckError as error:
                raise CheckError(f"{log}: {error}") from None
            for output in outputs:
                resistances.append(Resistance(cell, corner, output,
                                              values[output + DC_SUFFIX],
                                              values[output + AC_SUFFIX]))
    return resistances


def corner_list(text: str) -> List[str]:
    """Corner names with commas between them, as `signoff sim` takes them."""
    corners = text.split(",")
    for corner in corners:
        if CORNER_NAME.fullmatch(corner) is None:
            raise CheckError(f"corner list {text!r} holds the name {corner!r}")
    return corners


# ---- Command line -----------------------------------------------------------

DESCRIPTION = ("Compare each cascode mirror output's resistance from the DC "
               "slope of its bench with the one from the bench's AC run.")

EPILOG = """\
Each CELL is a cascode mirror whose bench has the cell's name, for example
mirror_n_cascode with benches/mirror_n_cascode.sp. Its outputs are the ports
OUT or OUT1 to OUTn of the subcircuit CELL in NETLISTS/CELL.spice. For every
output and every corner the check reads OUTPUT_rout_dc_mohm and
OUTPUT_rout_ac_mohm from RUNS/spec/CELL/CORNER/run.log, which
`signoff sim signoff/primitives.toml CELL --corner CORNERS --out RUNS`
leaves, and requires the larger of the two within the tolerance of the
smaller. A missing cell, netlist, corner, log or figure, a garbled figure
or an ngspice error line is an error. A resistance that is not positive
fails. Exit 0 on PASS, 1 on FAIL, 2 on any error."""


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="output_resistance.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cells", nargs="+", metavar="CELL",
                        help="cascode mirror cells, for example mirror_n_cascode")
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="folder of the signoff sim runs, default "
                             "build/hand/output_resistance")
    parser.add_argument("--netlists", type=Path, default=NETLISTS,
                        help="folder of the cells' netlists, default build/spice")
    parser.add_argument("--corners", default=CORNERS,
                        help=f"corners with commas between them, default {CORNERS}")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PERCENT,
                        help=f"allowed spread in percent, default {TOLERANCE_PERCENT:g}")
    return parser


def check(arguments: argparse.Namespace) -> Verdict:
    resistances = read_resistances(arguments.runs, arguments.netlists,
                                   arguments.cells,
                                   corner_list(arguments.corners))
    return judge(resistances, arguments.tolerance)


def main(argv: Sequence[str]) -> int:
    return check_command.run("output_resistance", argument_parser(), argv, check)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
