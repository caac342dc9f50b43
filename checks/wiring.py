#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wiring.py   Per-net wiring capacitance of an extracted amplifier
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path
from typing import Dict, List, NamedTuple, Optional, Sequence, Tuple

import check_command
from check_command import EXIT_ERROR, EXIT_FAIL, EXIT_PASS, CheckError, Verdict
from spice_text import device_nets, logical_lines, model_of

# ---- Settings ---------------------------------------------------------------

SUPPLY_NETS       = ("VSS", "VDD")

# Project bar for the matched input pair: its two nets differ by at most 10 %
# of the larger or 1 fF, whichever is larger.
PAIR_PERCENT      = 10.0
PAIR_FLOOR_FF     = 1.0

# A designed capacitor such as the Miller amplifier's Cc: device lines of
# this model are never wiring.
MIM_MODEL         = "sky130_fd_pr__cap_mim_m3_1"

# Nets that load a net to ground without being VSS. VSS is the only net that
# taps the substrate (Lisma architecture, section 7.4), so capacitance from a
# reported net to one of these means the substrate came out untied, and it is
# not guessed away.
SUBSTRATE_NETS    = ("untied_substrate", "0", "gnd")

# Figures are rounded to this many decimals of fF before they are judged, so
# that the sum of e-notation farads lands on the limit it was written for.
DIGITS_FF         = 6
FARAD_TO_FF       = 1e15


# ---- Block ------------------------------------------------------------------

class Block(NamedTuple):
    subckt:   str
    reported: Tuple[str, ...]            # every net with a line, in order
    limits:   Dict[str, float]           # fF to VSS and VDD, limited nets only
    coupled:  Optional[Tuple[str, str]]  # coupling reported apart
    matched:  Optional[Tuple[str, str]]  # held to the pair bar


def parse_net(text: str) -> Tuple[str, Optional[float]]:
    """A net argument NAME or NAME:LIMIT, the limit in fF."""
    name, colon, limit = text.partition(":")
    if not name or any(character.isspace() for character in name):
        raise CheckError(f"net argument {text!r} names no net")
    if not colon:
        return name, None
    try:
        value = float(limit)
    except ValueError:
        raise CheckError(f"limit of {name} in {text!r} is no number of fF") from None
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"limit of {name} in {text!r} must be a positive number of fF")
    return name, value


def block_of(subckt: str, nets: Sequence[str],
             coupled: Optional[Sequence[str]] = None,
             matched: Optional[Sequence[str]] = None) -> Block:
    """The block that the command line names, with every net checked once."""
    if not subckt:
        raise CheckError("no subckt is named")
    if not nets:
        raise CheckError("no net is named")
    reported: List[str] = []
    limits:   Dict[str, float] = {}
    seen = set()

    def report(net: str, role: str) -> None:
        if net.lower() in {supply.lower() for supply in SUPPLY_NETS}:
            raise CheckError(f"{role} {net} is a supply net, whose wiring "
                             f"to the supplies is not read")
        if net.lower() not in seen:
            seen.add(net.lower())
            reported.append(net)

    for text in nets:
        name, limit = parse_net(text)
        if name.lower() in seen:
            raise CheckError(f"net {name} is named twice")
        report(name, "net")
        if limit is not None:
            limits[name] = limit

    pairs = []
    for role, pair in (("coupled pair", coupled), ("matched pair", matched)):
        if pair is None:
            pairs.append(None)
            continue
        if len(pair) != 2 or pair[0].lower() == pair[1].lower():
            raise CheckError(f"the {role} must be two different nets, "
                             f"not {' '.join(pair) or 'none'}")
        for net in pair:
            report(net, role)
        pairs.append((pair[0], pair[1]))

    if not limits and pairs[1] is None:
        raise CheckError("no net has a limit and no matched pair is named, "
                         "so nothing would be judged")
    return Block(subckt, tuple(reported), limits, pairs[0], pairs[1])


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


def read_netlist(path: Path, subckt: str) -> Netlist:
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


def part_of(net: str, block: Block):
    """The reported or supply net that a part such as OUT__label0xn3 is cut from.

    Magic names the parts of a net extracted with resistance NET__..., and the
    capacitance then sits on the parts, which this reader does not join."""
    for whole in block.reported + SUPPLY_NETS:
        if net.lower().startswith(whole.lower() + "__"):
            return whole
    return None


# ---- Figures ----------------------------------------------------------------

class Figures(NamedTuple):
    to_supply_fF: Dict[str, Dict[str, float]]  # net -> supply -> fF
    to_signal_fF: Dict[str, float]             # net -> fF to other nets, not counted
    coupling_fF:  float                        # between the coupled pair
    mim_units:    int


def figures(netlist: Netlist, block: Block) -> Figures:
    """Capacitance to each supply, per reported net, and the pair's coupling."""
    if netlist.subckt.lower() != block.subckt.lower():
        raise CheckError(f"the netlist read is subckt {netlist.subckt}, "
                         f"not {block.subckt}")
    wanted  = block.reported + SUPPLY_NETS
    missing = [net for net in wanted if net.lower() not in netlist.nets]
    if missing:
        raise CheckError(f"subckt {netlist.subckt} has no net {', '.join(missing)}")
    cut = sorted(n for n in netlist.nets.values() if part_of(n, block) is not None)
    if cut:
        raise CheckError(f"net {cut[0]} is a part of {part_of(cut[0], block)}, "
                         f"extracted with resistance; extract with "
                         f"parasitics = \"c\"")

    # A net that no capacitor names reads 0 fF, which would pass: a netlist
    # written without parasitics must not look like a clean layout.
    capped = {net for cap in netlist.capacitors for net in (cap.a, cap.b)}
    bare   = [net for net in block.reported if net.lower() not in capped]
    if bare:
        raise CheckError(f"no capacitor in {netlist.subckt} names "
                         f"{', '.join(bare)}; was it extracted with parasitics?")

    by_lower  = {net.lower(): net for net in block.reported}
    supplies  = {net.lower(): net for net in SUPPLY_NETS}
    substrate = {net.lower() for net in SUBSTRATE_NETS}
    coupled   = {net.lower() for net in block.coupled or ()}

    to_supply = {net: {supply: 0.0 for supply in SUPPLY_NETS} for net in block.reported}
    to_signal = {net: 0.0 for net in block.reported}
    coupling  = 0.0
    for cap in netlist.capacitors:
        fF = cap.farads * FARAD_TO_FF
        if cap.a == cap.b:
            continue
        if coupled and {cap.a, cap.b} == coupled:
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


def judge(found: Figures, block: Block) -> Verdict:
    """Each limited net against its limit, and the matched pair against its bar."""
    if not block.limits and block.matched is None:
        raise CheckError("no net has a limit and no matched pair is named")
    for net in block.reported:
        if net not in found.to_supply_fF:
            raise CheckError(f"reported net {net} has no figure")
    for net, limit in block.limits.items():
        if net not in block.reported:
            raise CheckError(f"limited net {net} is not reported")
        if not math.isfinite(limit) or limit <= 0:
            raise CheckError(f"limit of {net} must be a positive number")

    def total_of(net):
        return round(sum(found.to_supply_fF[net].values()), DIGITS_FF)

    # One line per net
    lines = []
    worst = None
    for net in block.reported:
        parts = found.to_supply_fF[net]
        total = total_of(net)
        split = ", ".join(f"{s} {v:.2f}" for s, v in parts.items())
        line  = f"{net} wiring = {total:.2f} fF ({split})"
        if net in block.limits:
            limit = block.limits[net]
            share = total / limit
            line += f", limit {limit:g} fF, {share * 100:.2f} %"
            if worst is None or share > worst[1]:
                worst = (net, share, total)
        else:
            line += ", no limit"
        line += f"; {found.to_signal_fF[net]:.2f} fF to other nets, not counted"
        lines.append(line)

    # Coupling and Cc
    if block.coupled is not None:
        first, second = block.coupled
        lines.append(f"{first}-{second} coupling = {found.coupling_fF:.2f} fF, "
                     f"adds to Cc, not wiring")
        lines.append(f"Cc = {found.mim_units} MIM units ({MIM_MODEL}), not wiring")
    else:
        lines.append(f"{found.mim_units} MIM units ({MIM_MODEL}), not wiring")

    # Matched pair
    matched = True
    if block.matched is not None:
        p, n       = block.matched
        p_fF       = total_of(p)
        n_fF       = total_of(n)
        difference = round(p_fF - n_fF, DIGITS_FF)
        bar        = pair_bar_fF(p_fF, n_fF)
        matched    = abs(difference) <= bar
        lines.append(f"{p} - {n} = {p_fF:.2f} - {n_fF:.2f} = {difference:+.2f} fF "
                     f"(bar {bar:.2f} fF, {PAIR_PERCENT:g} % of the larger or "
                     f"{PAIR_FLOOR_FF:g} fF) {'PASS' if matched else 'FAIL'}")
    else:
        lines.append("no matched pair is named")

    # Worst net
    within = True
    if worst is not None:
        within = worst[2] <= block.limits[worst[0]]
        lines.append(f"worst net {worst[0]}, {worst[2]:.2f} fF = {worst[1] * 100:.2f} % "
                     f"of its {block.limits[worst[0]]:g} fF limit "
                     f"{'PASS' if within else 'FAIL'}")
    else:
        lines.append(f"no net has a limit; {len(block.reported)} nets reported only")
    passed = within and matched
    lines.append("wiring PASS" if passed else "wiring FAIL")
    return Verdict(passed, lines)


# ---- Command line -----------------------------------------------------------

DESCRIPTION = ("Sum the extracted wiring capacitance of each named net of a "
               "block, hold each net that has a limit to it and the matched "
               "pair to the pair bar.")

EPILOG = textwrap.fill(
    f"The netlist is the flat netlist of `signoff extract`, extracted without "
    f"resistance, for example build/extracted/miller_amp.spice. For each net "
    f"given with --net the figure is the parasitic capacitance (C lines) to "
    f"{' and '.join(SUPPLY_NETS)} only; capacitors to other signal nets are "
    f"shown but not counted, and {MIM_MODEL} device lines are designed "
    f"capacitors, never wiring. A net written NAME:LIMIT is held to LIMIT fF; "
    f"a net written NAME is reported with no limit. The capacitance between "
    f"the two nets of --coupled adds to the Miller capacitor Cc and is "
    f"reported apart. The two nets of --matched must differ by at most "
    f"{PAIR_PERCENT:g} % of the larger or {PAIR_FLOOR_FF:g} fF, whichever is "
    f"larger. At least one limit or a matched pair must be given. A missing "
    f"file, subckt or net, a net that no capacitor names, a garbled or "
    f"negative value, a net split by resistance extraction, an untied "
    f"substrate or a garbled argument is an error. Exit 0 on PASS, 1 on "
    f"FAIL, 2 on any error.", width=76)

EXAMPLES = """
examples:
  wiring.py build/extracted/miller_amp.spice --subckt miller_amp \\
      --net first_out:60 --net load_gate:60 --net OUT:150 --net tail \\
      --coupled first_out OUT --matched INP INN
  wiring.py build/extracted/folded_amp.spice --subckt folded_amp \\
      --net X1 --net X2 --net load_in --net OUT --net tail --matched INP INN
"""


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="wiring.py", description=DESCRIPTION, epilog=EPILOG + "\n" + EXAMPLES,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("extracted", type=Path,
                        help="extracted netlist, for example build/extracted/miller_amp.spice")
    parser.add_argument("--subckt", required=True,
                        help="subcircuit to read, for example miller_amp")
    parser.add_argument("--net", action="append", default=[], metavar="NAME[:LIMIT]",
                        help="net to report, with its limit in fF to VSS and VDD "
                             "or none; given once per net")
    parser.add_argument("--coupled", nargs=2, metavar=("FIRST", "SECOND"),
                        help="two nets whose coupling adds to Cc and is reported apart")
    parser.add_argument("--matched", nargs=2, metavar=("FIRST", "SECOND"),
                        help="matched pair held to the pair bar")
    return parser


def check(arguments: argparse.Namespace) -> Verdict:
    block   = block_of(arguments.subckt, arguments.net,
                       arguments.coupled, arguments.matched)
    netlist = read_netlist(arguments.extracted, block.subckt)
    verdict = judge(figures(netlist, block), block)
    banner  = f"wiring of {netlist.subckt} in {arguments.extracted}"
    return Verdict(verdict.passed, [banner] + verdict.lines)


def main(argv: Sequence[str]) -> int:
    return check_command.run("wiring", argument_parser(), argv, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
