#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# mirror_ratio.py   Output-current ratio of a built mirror
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path
from typing import List, NamedTuple, Optional, Sequence

import check_command
import ngspice_batch
from check_command import EXIT_ERROR, EXIT_FAIL, EXIT_PASS, CheckError, Verdict
from ngspice_batch import check_log

# ---- Settings ---------------------------------------------------------------

PROJECT_ROOT      = Path(__file__).resolve().parent.parent
RUN_ROOT          = PROJECT_ROOT / "build" / "checks" / "mirror_ratio"
CORNER            = "tt"
TEMPERATURE_C     = 27.0
SUPPLY_V          = 1.8
REFERENCE_A       = 5e-6
TOLERANCE_PERCENT = 5.0

# The simulated reference must match the set current this closely, or the
# source did not drive the diode and every ratio would be meaningless.
REFERENCE_SLACK   = 1e-3

# The Newton, gmin and source stepping counts bound the operating point.
NEWTON_LIMIT      = 100
GMIN_STEPS        = 10
SOURCE_STEPS      = 10


BEGIN_MARK        = "mirror_ratio_begin"
END_MARK          = "mirror_ratio_end"


MirrorRatioError = CheckError


# ---- Judging ----------------------------------------------------------------

def judge(output_currents: Sequence[float], reference_current: float,
          ratios: Sequence[float], tolerance_percent: float,
          names: Optional[Sequence[str]] = None) -> Verdict:
    """Compare output currents against the expected ratios.

    ratios holds the reference first; output k is expected to carry
    ratios[k + 1] / ratios[0] times the reference current.
    """
    # Inputs
    if len(ratios) < 2:
        raise MirrorRatioError("ratio list needs the reference and one output")
    if len(output_currents) != len(ratios) - 1:
        raise MirrorRatioError(
            f"{len(output_currents)} output currents for "
            f"{len(ratios) - 1} expected ratios")
    if any(not math.isfinite(r) or r <= 0 for r in ratios):
        raise MirrorRatioError("ratios must be positive numbers")
    if not math.isfinite(tolerance_percent) or tolerance_percent <= 0:
        raise MirrorRatioError("tolerance must be a positive number")
    if not math.isfinite(reference_current) or reference_current <= 0:
        raise MirrorRatioError(
            f"reference current {reference_current!r} is not positive")
    if names is None:
        names = [f"OUT{k + 1}" for k in range(len(output_currents))]
    if len(names) != len(output_currents):
        raise MirrorRatioError("one name is needed per output")

    # Per-output error
    lines  = []
    passed = True
    for name, current, ratio in zip(names, output_currents, ratios[1:]):
        expected = ratio / ratios[0]
        measured = current / reference_current
        error    = (measured / expected - 1.0) * 100.0
        if not math.isfinite(error) or abs(error) > tolerance_percent:
            passed = False
        lines.append(f"{name} ratio = {measured:.4f} "
                     f"(expected {expected:g}, error {error:+.2f} %)")

    lines.append("mirror_ratio PASS" if passed else "mirror_ratio FAIL")
    return Verdict(passed, lines)


def parse_ratios(text: str) -> List[float]:
    """Split a list such as 1,2,12 into numbers."""
    try:
        ratios = [float(field) for field in text.split(",")]
    except ValueError:
        raise MirrorRatioError(f"ratio list {text!r} is not numbers") from None
    if len(ratios) < 2:
        raise MirrorRatioError(
            f"ratio list {text!r} needs the reference and one output")
    if any(not math.isfinite(r) or r <= 0 for r in ratios):
        raise MirrorRatioError(f"ratio list {text!r} holds a non-positive entry")
    return ratios


# ---- Netlist ports ----------------------------------------------------------

class Ports(NamedTuple):
    order:   List[str]
    rail:    str
    outputs: List[str]


def read_ports(netlist: Path, subckt: str) -> Ports:
    """Find the subcircuit's ports and sort them into roles."""
    if not netlist.is_file():
        raise MirrorRatioError(f"netlist {netlist} does not exist")
    lines = netlist.read_text(encoding="ascii", errors="replace").splitlines()

    # Header with continuation lines
    header = None
    for index, line in enumerate(lines):
        fields = line.split()
        if (len(fields) >= 2 and fields[0].lower() == ".subckt"
                and fields[1].lower() == subckt.lower()):
            header = fields[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                header += follow[1:].split()
            break
    if header is None:
        raise MirrorRatioError(f"netlist {netlist} has no subckt {subckt}")
    ports = [p.upper() for p in header if "=" not in p]

    # Roles
    rails   = [p for p in ports if p in ("VDD", "VSS")]
    outputs = [p for p in ports if re.fullmatch(r"OUT\d*", p)]
    others  = [p for p in ports if p != "IN" and p not in rails + outputs]
    if "IN" not in ports:
        raise MirrorRatioError(f"subckt {subckt} has no IN port")
    if len(rails) != 1:
        raise MirrorRatioError(
            f"subckt {subckt} needs exactly one of VDD or VSS, has {rails}")
    if not outputs:
        raise MirrorRatioError(f"subckt {subckt} has no OUT port")
    if others:
        raise MirrorRatioError(f"subckt {subckt} has ports {others} "
                               "that this check cannot bias")
    if len(ports) != len(set(ports)):
        raise MirrorRatioError(f"subckt {subckt} repeats a port")
    outputs.sort(key=lambda p: int(p[3:] or 0))
    return Ports(ports, rails[0], outputs)


# ---- Deck -------------------------------------------------------------------

def sense_name(port: str) -> str:
    """Name of the 0 V source that reads one output."""
    return f"vhold_{port.lower()}"


def card(name: str, *fields: str) -> str:
    """One element card with its fields in columns."""
    return (f"{name:<12}" + "".join(f"{f:<8}" for f in fields)).rstrip()


def deck_text(netlist: Path, subckt: str, ports: Ports, library: Path,
              ratios: Sequence[float]) -> str:
    """The operating-point deck for one mirror."""
    pmos  = ports.rail == "VDD"
    ratio = ":".join(f"{r:g}" for r in ratios)
    cards = [
        f"* mirror_ratio  {subckt}  {ratio}  {CORNER} {TEMPERATURE_C:g} C",
        f'.lib "{library}" {CORNER}',
        f'.include "{netlist.resolve()}"',
        f".temp {TEMPERATURE_C:g}",
        f".option itl1={NEWTON_LIMIT} gminsteps={GMIN_STEPS} "
        f"srcsteps={SOURCE_STEPS}",
        "",
        "* Mirror under test",
        f"xmirror {' '.join(ports.order)} {subckt}",
        "",
    ]

    # Rail and reference
    # Each source is oriented so that a working mirror reads positive.
    if pmos:
        cards += [
            card("vsupply", "VDD", "0", f"dc {SUPPLY_V:g}"),
            card("vsense", "IN", "nref", "dc 0"),
            card("iref", "nref", "0", f"dc {REFERENCE_A:g}"),
        ]
    else:
        cards += [
            card("vsupply", "VSS", "0", "dc 0"),
            card("vsense", "nref", "IN", "dc 0"),
            card("iref", "0", "nref", f"dc {REFERENCE_A:g}"),
        ]

    # Outputs held at V(IN)
    cards.append(card("ecopy", "ncopy", "0", "IN", "0", "1"))
    for port in ports.outputs:
        plus, minus = (port, "ncopy") if pmos else ("ncopy", port)
        cards.append(card(sense_name(port), plus, minus, "dc 0"))

    # Control
    vectors = ["v(in)", "i(vsense)"] + [f"i({sense_name(p)})"
                                        for p in ports.outputs]
    cards += [
        "",
        ".control",
        "set numdgt=10",
        "op",
        f"echo {BEGIN_MARK}",
        "print " + " ".join(vectors),
        f"echo {END_MARK}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(cards) + "\n"


# ---- ngspice output ---------------------------------------------------------

def parse_output(text: str, vectors: Sequence[str]) -> dict:
    """Read the printed vectors between this check's marks."""
    return ngspice_batch.parse_output(text, vectors, BEGIN_MARK, END_MARK)


# ---- Simulation -------------------------------------------------------------

class Measurement(NamedTuple):
    input_v:           float
    reference_current: float
    output_currents:   List[float]
    names:             List[str]
    run_folder:        Path


def simulate(netlist: Path, subckt: str, ratios: Sequence[float]) -> Measurement:
    """Run one operating point and return the measured currents."""
    # Inputs
    ports = read_ports(netlist, subckt)
    if len(ports.outputs) != len(ratios) - 1:
        raise MirrorRatioError(
            f"subckt {subckt} has {len(ports.outputs)} outputs, "
            f"ratio list has {len(ratios) - 1}")
    library = ngspice_batch.model_library()

    # One run folder
    deck = deck_text(netlist, subckt, ports, library, ratios)
    stdout, folder = ngspice_batch.run_deck(deck, RUN_ROOT, subckt)

    # Figures
    vectors = ["v(in)", "i(vsense)"] + [f"i({sense_name(p)})"
                                        for p in ports.outputs]
    values  = parse_output(stdout, vectors)
    input_v = values["v(in)"]
    if not 0.0 < input_v < SUPPLY_V:
        raise MirrorRatioError(
            f"V(IN) = {input_v:.4f} V lies outside the rails, see {folder}")
    reference = values["i(vsense)"]
    if abs(reference / REFERENCE_A - 1.0) > REFERENCE_SLACK:
        raise MirrorRatioError(
            f"reference reads {reference:.4e} A, set {REFERENCE_A:g} A")
    currents = [values[f"i({sense_name(p)})"] for p in ports.outputs]
    return Measurement(input_v, reference, currents, ports.outputs, folder)


# ---- Command line -----------------------------------------------------------

DESCRIPTION = "Hand check of a built current mirror's output ratios in ngspice."

EPILOG = """\
The subcircuit ports are IN, one output per ratio after the first (OUT or
OUT1, OUT2, ...) and the rail, VDD for a PMOS mirror or VSS for an NMOS one.
The deck forces 5 uA through the diode on IN and holds every output at V(IN)
through a unity VCVS, so each output sees the reference's drain voltage.
One folder per run under build/checks/mirror_ratio/ keeps the deck and the
ngspice output. Exit 0 on PASS, 1 on FAIL, 2 on any error."""


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="mirror_ratio.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", type=Path,
                        help="subcircuit netlist written by `lisma build`")
    parser.add_argument("subckt",
                        help="subcircuit name, for example mirror_p_bias")
    parser.add_argument("ratios",
                        help="ratio list with the reference first, for example 1,2,12")
    parser.add_argument("tolerance", nargs="?", default=None,
                        help="allowed ratio error in percent, default "
                             f"{TOLERANCE_PERCENT:g}")
    return parser


def check(arguments: argparse.Namespace) -> Verdict:
    ratios = parse_ratios(arguments.ratios)
    try:
        tolerance = (float(arguments.tolerance)
                     if arguments.tolerance is not None else TOLERANCE_PERCENT)
    except ValueError:
        raise MirrorRatioError(
            f"tolerance {arguments.tolerance!r} is not a number") from None
    if not math.isfinite(tolerance) or tolerance <= 0:
        raise MirrorRatioError(
            f"tolerance {arguments.tolerance!r} is not positive")
    measurement = simulate(arguments.netlist, arguments.subckt, ratios)
    verdict     = judge(measurement.output_currents,
                        measurement.reference_current, ratios, tolerance,
                        measurement.names)
    reference   = (f"reference {measurement.reference_current * 1e6:.3f} uA "
                   f"at V(IN) = {measurement.input_v:.4f} V, run in "
                   f"{measurement.run_folder}")
    return Verdict(verdict.passed, [reference] + verdict.lines)


def main(argv: Sequence[str]) -> int:
    return check_command.run("mirror_ratio", argument_parser(), argv, check)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
