#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wiring.py   Per-net wiring capacitance of the extracted Miller amplifier
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path
from typing import Dict, List, NamedTuple, Sequence

import check_command
from check_command import EXIT_ERROR, EXIT_FAIL, EXIT_PASS, CheckError, Verdict
from spice_text import device_nets, logical_lines, model_of

# ---- Settings ---------------------------------------------------------------

SUBCKT            = "miller_amp"
SUPPLY_NETS       = ("VSS", "VDD")
REPORTED_NETS     = ("first_out", "load_gate", "OUT", "tail", "INP", "INN")

# Limits of the design review's R2 study (architecture section 7.4), in fF of
# capacitance to VSS and VDD. tail is reported with no limit.
LIMITS_FF         = {"first_out": 60.0, "load_gate": 60.0, "OUT": 150.0}

# Capacitance between first_out and OUT adds to Cc and is reported apart; it
# holds cap_miller's fringe from its patches to its own sheet.
COUPLED_PAIR      = ("first_out", "OUT")

# Project bar for the matched input pair: INP and INN differ by at most 10 %
# of the larger or 1 fF, whichever is larger.
MATCHED_PAIR      = ("INP", "INN")
PAIR_PERCENT      = 10.0
PAIR_FLOOR_FF     = 1.0

# The designed Cc: device lines of this model are never wiring.
MIM_MODEL         = "sky130_fd_pr__cap_mim_m3_1"

# Nets that load a net to ground without being VSS. VSS is the only net that
# taps the substrate (section 7.4), so capacitance from a reported net to one
# of these means the substrate came out untied, and it is not guessed away.
SUBSTRATE_NETS    = ("untied_substrate", "0", "gnd")

# Figures are rounded to this many decimals of fF before they are judged, so
# that the sum of e-notation farads lands on the limit it was written for.
DIGITS_FF         = 6
FARAD_TO_FF       = 1e15


# ---- Values -----------------------------------------------------------------

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# A number, an optional SPICE scale and, after a scale, an optional F unit:
# 1.5e-14, 15f, 15fF, 0.015p. 15F is 15 femtofarads, as in SPICE.
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)"
                   r"(?:(meg|[tgkmunpfa])f?)?$", re.IGNORECASE)


def parse_value(text: str) -> float:
    """A capacitor value in farads."""
    match = VALUE.match(text)
    if match is None:
        raise CheckError(f"value {text!r} is no SPICE number")
    number, scale = match.groups()
    value = float(number) * (SCALES[scale.lower()] if scale else 1.0)
    if not math.isfinite(value):
        raise CheckError(f"value {text!r} is not finite")
    if value < 0:
        raise CheckError(f"value {text!r} is negative")
    return value


# ---- Netlist ----------------------------------------------------------------

class Capacitor(NamedTuple):
    name:   str
    a:      str
    b:      str
    farads: float


class Netlist(NamedTuple):
    subckt:     str
    nets:       Dict[str, str]   # every net of the subcircuit, lower case to as written
    capacitors: List[Capacitor]  # parasitic C lines, nets lower case
    mim_units:  int


def read_netlist(path: Path, subckt: str = SUBCKT) -> Netlist:
    """The named subcircuit of a flat extracted netlist."""
    if not path.is_file():
        raise CheckError(f"netlist {path} does not exist")
    text  = path.read_text(encoding="ascii", errors="replace")
    lines = logical_lines(text)

    # Find the subcircuit
    found = []
    start = None
    for index, (number, line) in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise CheckError(f"line {number}: .subckt without a name")
            found.append(fields[1])
            if fields[1].lower() == subckt.lower() and start is None:
                start = index
    if not found:
        raise CheckError(f"netlist {path} holds no .subckt")
    if start is None:
        raise CheckError(f"netlist {path} holds no subckt {subckt} "
                         f"(found {', '.join(found)})")

    # Read its body
    header     = lines[start][1].split()
    nets       = {}
    capacitors = []
    mim_units  = 0

    def name(*written):
        for net in written:
            nets.setdefault(net.lower(), net)

    name(*[f for f in header[2:] if "=" not in f])
    for number, line in lines[start + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if fields[0].lower() == ".ends":
            break
        if kind == "c":
            if len(fields) != 4:
                raise CheckError(f"line {number}: capacitor line {line.strip()!r} "
                                 f"has {len(fields)} fields, not 4")
            try:
                farads = parse_value(fields[3])
            except CheckError as error:
                raise CheckError(f"line {number}: {error}") from None
            name(fields[1], fields[2])
            capacitors.append(Capacitor(fields[0], fields[1].lower(),
                                        fields[2].lower(), farads))
        elif kind == "x":
            terminals = device_nets(fields)
            if not terminals:
                raise CheckError(f"line {number}: device line {line.strip()!r} "
                                 f"has no nets")
            name(*terminals)
            if model_of(fields).lower() == MIM_MODEL:
                mim_units += 1
        elif kind == "r":
            if len(fields) < 4:
                raise CheckError(f"line {number}: resistor line {line.strip()!r} "
                                 f"has {len(fields)} fields")
            name(*fields[1:3])
        else:
            raise CheckError(f"line {number}: {line.strip()!r} is no device, "
                             f"capacitor or resistor line")
    else:
        raise CheckError(f"subckt {subckt} has no .ends")

    return Netlist(header[1], nets, capacitors, mim_units)


def part_of(net: str):
    """The reported or supply net that a part such as OUT__label0xn3 is cut from.

    Magic names the parts of a net extracted with resistance NET__..., and the
    capacitance then sits on the parts, which this reader does not join."""
    for whole in REPORTED_NETS + SUPPLY_NETS:
        if net.lower().startswith(whole.lower() + "__"):
            return whole
    return None


# ---- Figures ----------------------------------------------------------------

class Figures(NamedTuple):
    to_supply_fF: Dict[str, Dict[str, float]]  # net -> supply -> fF
    to_signal_fF: Dict[str, float]             # net -> fF to other nets, not counted
    coupling_fF:  float                        # between the coupled pair
    mim_units:    int


def figures(netlist: Netlist) -> Figures:
    """Capacitance to each supply, per reported net, and the pair's coupling."""
    wanted  = REPORTED_NETS + SUPPLY_NETS
    missing = [net for net in wanted if net.lower() not in netlist.nets]
    if missing:
        raise CheckError(f"subckt {netlist.subckt} has no net {', '.join(missing)}")
    cut = sorted(n for n in netlist.nets.values() if part_of(n) is not None)
    if cut:
        raise CheckError(f"net {cut[0]} is a part of {part_of(cut[0])}, "
                         f"extracted with resistance; extract with "
                         f"parasitics = \"c\"")

    # A net that no capacitor names reads 0 fF, which would pass: a netlist
    # written without parasitics must not look like a clean layout.
    capped = {net for cap in netlist.capacitors for net in (cap.a, cap.b)}
    bare   = [net for net in REPORTED_NETS if net.lower() not in capped]
    if bare:
        raise CheckError(f"no capacitor in {netlist.subckt} names "
                         f"{', '.join(bare)}; was it extracted with parasitics?")

    by_lower  = {net.lower(): net for net in REPORTED_NETS}
    supplies  = {net.lower(): net for net in SUPPLY_NETS}
    substrate = {net.lower() for net in SUBSTRATE_NETS}
    coupled   = {net.lower() for net in COUPLED_PAIR}

    to_supply = {net: {supply: 0.0 for supply in SUPPLY_NETS} for net in REPORTED_NETS}
    to_signal = {net: 0.0 for net in REPORTED_NETS}
    coupling  = 0.0
    for cap in netlist.capacitors:
        fF = cap.farads * FARAD_TO_FF
        if cap.a == cap.b:
            continue
        if {cap.a, cap.b} == coupled:
            coupling += fF
        for near, far in ((cap.a, cap.b), (cap.b, cap.a)):
            if near not in by_lower:
                continue
            net = by_lower[near]
            if far in supplies:
                to_supply[net][supplies[far]] += fF
            elif far in substrate:
                raise CheckError(f"{cap.name} joins {net} to {netlist.nets[far]}, which is "
                                 f"not VSS: the substrate is untied")
            else:
                to_signal[net] += fF

    def rounded(value):
        return round(value, DIGITS_FF)

    return Figures(
        {net: {s: rounded(v) for s, v in parts.items()} for net, parts in to_supply.items()},
        {net: rounded(v) for net, v in to_signal.items()},
        rounded(coupling), netlist.mim_units)


# ---- Judging ----------------------------------------------------------------

def pair_bar_fF(first: float, second: float) -> float:
    """Allowed difference of the matched pair."""
    return max(PAIR_PERCENT / 100.0 * max(first, second), PAIR_FLOOR_FF)


def judge(found: Figures, limits: Dict[str, float] = LIMITS_FF) -> Verdict:
    """Each limited net against its limit, and the matched pair against its bar."""
    if not limits:
        raise CheckError("no net has a limit")
    for net, limit in limits.items():
        if net not in found.to_supply_fF:
            raise CheckError(f"limited net {net} has no figure")
        if not math.isfinite(limit) or limit <= 0:
            raise CheckError(f"limit of {net} must be a positive number")

    # One line per net
    lines = []
    worst = None
    for net in REPORTED_NETS:
        parts = found.to_supply_fF[net]
        total = round(sum(parts.values()), DIGITS_FF)
        split = ", ".join(f"{s} {v:.2f}" for s, v in parts.items())
        line  = f"{net} wiring = {total:.2f} fF ({split})"
        if net in limits:
            share = total / limits[net]
            line += f", limit {limits[net]:g} fF, {share * 100:.2f} %"
            if worst is None or share > worst[1]:
                worst = (net, share, total)
        else:
            line += ", no limit"
        line += f"; {found.to_signal_fF[net]:.2f} fF to other nets, not counted"
        lines.append(line)

    # Coupling and Cc
    first, second = COUPLED_PAIR
    lines.append(f"{first}-{second} coupling = {found.coupling_fF:.2f} fF, "
                 f"adds to Cc, not wiring")
    lines.append(f"Cc = {found.mim_units} MIM units ({MIM_MODEL}), not wiring")

    # Matched pair
    p, n       = MATCHED_PAIR
    p_fF       = round(sum(found.to_supply_fF[p].values()), DIGITS_FF)
    n_fF       = round(sum(found.to_supply_fF[n].values()), DIGITS_FF)
    difference = round(p_fF - n_fF, DIGITS_FF)
    bar        = pair_bar_fF(p_fF, n_fF)
    matched    = abs(difference) <= bar
    lines.append(f"{p} - {n} = {p_fF:.2f} - {n_fF:.2f} = {difference:+.2f} fF "
                 f"(bar {bar:.2f} fF, {PAIR_PERCENT:g} % of the larger or "
                 f"{PAIR_FLOOR_FF:g} fF) {'PASS' if matched else 'FAIL'}")

    # Worst net
    within = worst[2] <= limits[worst[0]]
    lines.append(f"worst net {worst[0]}, {worst[2]:.2f} fF = {worst[1] * 100:.2f} % "
                 f"of its {limits[worst[0]]:g} fF limit "
                 f"{'PASS' if within else 'FAIL'}")
    passed = within and matched
    lines.append("wiring PASS" if passed else "wiring FAIL")
    return Verdict(passed, lines)


# ---- Command line -----------------------------------------------------------

DESCRIPTION = ("Sum the extracted wiring capacitance of each named net of the "
               "Miller amplifier and hold it to the R2 study's limits.")

EPILOG = textwrap.fill(
    f"The netlist is build/extracted/miller_amp.spice from `signoff extract "
    f"signoff/miller.toml miller_amp`, extracted without resistance. For each "
    f"of {', '.join(REPORTED_NETS)} the figure is the parasitic capacitance "
    f"(C lines) to {' and '.join(SUPPLY_NETS)} only; capacitors to other "
    f"signal nets are shown but not counted, and {MIM_MODEL} device lines are "
    f"the designed Cc, never wiring. The capacitance between "
    f"{COUPLED_PAIR[0]} and {COUPLED_PAIR[1]} adds to Cc and is reported "
    f"apart. Limits: {', '.join(f'{n} {v:g} fF' for n, v in LIMITS_FF.items())}; "
    f"tail is reported only. {MATCHED_PAIR[0]} and {MATCHED_PAIR[1]} must "
    f"differ by at most {PAIR_PERCENT:g} % of the larger or {PAIR_FLOOR_FF:g} "
    f"fF, whichever is larger. A missing file, subckt or net, a net that no "
    f"capacitor names, a garbled or negative value, a net split by resistance "
    f"extraction or an untied substrate is an error. Exit 0 "
    f"on PASS, 1 on FAIL, 2 on any error.", width=76)


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="wiring.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("extracted", type=Path,
                        help="extracted netlist, for example build/extracted/miller_amp.spice")
    parser.add_argument("--subckt", default=SUBCKT,
                        help=f"subcircuit to read, default {SUBCKT}")
    return parser


def check(arguments: argparse.Namespace) -> Verdict:
    netlist = read_netlist(arguments.extracted, arguments.subckt)
    verdict = judge(figures(netlist))
    banner  = f"wiring of {netlist.subckt} in {arguments.extracted}"
    return Verdict(verdict.passed, [banner] + verdict.lines)


def main(argv: Sequence[str]) -> int:
    return check_command.run("wiring", argument_parser(), argv, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
