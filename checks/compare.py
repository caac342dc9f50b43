#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# compare.py   Rust netlist of an amplifier against its xschem netlist
# -----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path
from typing import Dict, List, NamedTuple, Optional, Sequence, Tuple

import check_command
import ngspice_batch
from check_command import CheckError, Verdict
from spice_text import device_nets, logical_lines, model_of

# ---- Settings ---------------------------------------------------------------

CORNERS         = ("tt", "ss_hot", "ff_cold")
PDK_ROOT        = "/opt/pdk"
NETGEN_SETUP    = "sky130A/libs.tech/netgen/sky130A_setup.tcl"
TIMEOUT_S       = 300
MAX_DEPTH       = 8


class Block(NamedTuple):
    cell:    str
    config:  Path
    bench:   str
    rust:    Path
    xschem:  Path
    work:    Path


# The two amplifiers of the Lisma architecture, section 9.2. The Miller
# amplifier's runs stay in build/compare, as before the folded amplifier
# joined, so that its command and output are unchanged.
BLOCKS = {block.cell: block for block in (
    Block("miller_amp", Path("signoff/miller.toml"), "ac",
          Path("build/spice/miller_amp.spice"),
          Path("build/xschem/miller_amp.spice"), Path("build/compare")),
    Block("folded_amp", Path("signoff/folded.toml"), "ac",
          Path("build/spice/folded_amp.spice"),
          Path("build/xschem/folded_amp.spice"), Path("build/compare/folded_amp")),
)}
CELL            = "miller_amp"    # block of a run without --cell
MILLER          = BLOCKS[CELL]


class Tolerance(NamedTuple):
    figure:   str
    unit:     str
    limit:    float
    relative: bool    # limit in percent of the xschem figure


# Tolerances of the Lisma architecture, section 9.2.
TOLERANCES = (
    Tolerance("gain_db",   "dB",  0.1,  False),
    Tolerance("ugbw_mhz",  "MHz", 1.0,  True),
    Tolerance("pm_deg",    "deg", 0.5,  False),
    Tolerance("idd_ua",    "uA",  1.0,  True),
    Tolerance("offset_mv", "mV",  0.05, False),
    Tolerance("psrr_db",   "dB",  0.5,  False),
)
FIGURES = tuple(tolerance.figure for tolerance in TOLERANCES)

# Differences are rounded to this many decimals before they are judged, so
# that a difference written on the limit lands on it.
DIGITS = 9

# Each corner's figures by name, for one netlist.
Figures = Dict[str, Dict[str, float]]


# ---- Figures ----------------------------------------------------------------

class Difference(NamedTuple):
    tolerance: Tolerance
    corner:    str
    rust:      float
    xschem:    float
    amount:    float    # in the tolerance's unit, or percent when relative

    @property
    def within(self) -> bool:
        return self.amount <= self.tolerance.limit

    @property
    def unit(self) -> str:
        return "%" if self.tolerance.relative else self.tolerance.unit


def difference(tolerance: Tolerance, corner: str, rust: float,
               xschem: float) -> Difference:
    """The difference of one figure, absolute or relative to xschem's."""
    amount = abs(rust - xschem)
    if tolerance.relative:
        if xschem == 0:
            raise CheckError(f"{tolerance.figure} at {corner} is 0 in the "
                             "xschem netlist, so no relative difference exists")
        amount = 100.0 * amount / abs(xschem)
    return Difference(tolerance, corner, rust, xschem, round(amount, DIGITS))


def figure_of(figures: Figures, netlist: str, corner: str, name: str) -> float:
    """One figure, which must be there."""
    if corner not in figures:
        raise CheckError(f"the {netlist} netlist has no run at {corner}")
    if name not in figures[corner]:
        raise CheckError(f"the {netlist} netlist's run at {corner} lacks {name}")
    return figures[corner][name]


def judge_figures(rust: Figures, xschem: Figures,
                  corners: Sequence[str] = CORNERS) -> Verdict:
    """Every figure at every corner within its tolerance, worst corner named."""
    if not corners:
        raise CheckError("no corner to compare")
    lines = [f"{'figure':<10} {'corner':<8} {'rust':>12} {'xschem':>12} "
             f"{'difference':>12} {'tolerance':>10}  verdict"]
    worst_lines = []
    passed      = True
    for tolerance in TOLERANCES:
        differences = []
        for corner in corners:
            found = difference(
                tolerance, corner,
                figure_of(rust, "Rust", corner, tolerance.figure),
                figure_of(xschem, "xschem", corner, tolerance.figure))
            differences.append(found)
            lines.append(
                f"{tolerance.figure:<10} {corner:<8} {found.rust:>12.5f} "
                f"{found.xschem:>12.5f} {found.amount:>9.5f} {found.unit:<3}"
                f"{tolerance.limit:>7g} {found.unit:<3} "
                f"{'ok' if found.within else 'DIFFERS'}")
            passed = passed and found.within

        # Worst corner, the first of equal ones
        worst = differences[0]
        for found in differences[1:]:
            if found.amount > worst.amount:
                worst = found
        worst_lines.append(
            f"worst {tolerance.figure} at {worst.corner}: {worst.amount:.5f} "
            f"{worst.unit} of {tolerance.limit:g} {worst.unit}")
    lines += worst_lines
    lines.append("figures PASS" if passed else "figures FAIL")
    return Verdict(passed, lines)


# ---- Simulation -------------------------------------------------------------

def read_run_log(text: str) -> Dict[str, float]:
    """The compared figures that one ac run printed."""
    return ngspice_batch.read_figures(text, FIGURES)


def subcircuit_names(text: str) -> List[str]:
    """Names of the .subckt lines of a netlist, in lower case and sorted."""
    names = [line.split()[1].lower() for _, line in logical_lines(text)
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    return sorted(names)


def simulate(netlist: Path, corner: str, folder: Path,
             block: Block = MILLER) -> Dict[str, float]:
    """Run the block's bench on one netlist at one corner, without mismatch."""
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} does not exist")
    # The configuration names its schematic $netlist_folder/CELL.spice.
    if netlist.name != f"{block.cell}.spice":
        raise CheckError(f"netlist {netlist} is not named {block.cell}.spice")
    signoff = shutil.which("signoff")
    if signoff is None:
        raise CheckError("signoff is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [signoff, "sim", str(block.config), block.bench, "--schematic",
               "--corner", corner, "--samples", "0",
               "-D", f"netlist_folder={netlist.parent}", "--out", str(folder)]
    try:
        run = subprocess.run(command, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, errors="replace",
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"signoff sim ran past {TIMEOUT_S} s in {folder}") \
            from None
    (folder / "sim.out").write_text(run.stdout + run.stderr, encoding="utf-8")
    if run.returncode != 0:
        raise CheckError(f"signoff sim {block.bench} at {corner} on {netlist} "
                         f"exited with {run.returncode}, see {folder}/sim.out")
    run_folder = folder / "spec" / block.bench / corner
    return read_run(run_folder, netlist.read_text(encoding="ascii",
                                                  errors="replace"))


def read_run(run_folder: Path, netlist_text: str) -> Dict[str, float]:
    """Figures of one run, whose cells must be the netlist's."""
    log   = run_folder / "run.log"
    cells = run_folder / "cells.spice"
    for path in (log, cells):
        if not path.is_file():
            raise CheckError(f"the run left no {path}")
    # A run of another netlist than the one asked for would compare a
    # netlist with itself, so its subcircuits are matched by name.
    ran    = subcircuit_names(cells.read_text(encoding="ascii", errors="replace"))
    wanted = subcircuit_names(netlist_text)
    if ran != wanted:
        raise CheckError(f"the run in {run_folder} simulated subcircuits "
                         f"{', '.join(ran) or 'none'}, not {', '.join(wanted)}")
    return read_run_log(log.read_text(encoding="utf-8", errors="replace"))


# ---- Netlist ----------------------------------------------------------------

class Device(NamedTuple):
    name:       str
    nets:       Tuple[str, ...]
    model:      str
    parameters: Tuple[str, ...]


class Subcircuit(NamedTuple):
    name:  str
    pins:  Tuple[str, ...]
    lines: List[Tuple[int, List[str]]]


def read_subcircuits(text: str) -> Dict[str, Subcircuit]:
    """Every subcircuit of a hierarchical netlist, by lower-case name."""
    subcircuits: Dict[str, Subcircuit] = {}
    current: Optional[Subcircuit] = None
    for number, line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CheckError(f"line {number}: .subckt inside {current.name}")
            if len(fields) < 2:
                raise CheckError(f"line {number}: .subckt without a name")
            current = Subcircuit(fields[1], tuple(fields[2:]), [])
            if current.name.lower() in subcircuits:
                raise CheckError(f"line {number}: {current.name} is defined twice")
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"line {number}: .ends outside a subcircuit")
            subcircuits[current.name.lower()] = current
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif keyword.startswith("x") and current is not None:
            if len(device_nets(fields)) == 0:
                raise CheckError(f"line {number}: {fields[0]} has no nets")
            current.lines.append((number, fields))
        else:
            raise CheckError(f"line {number}: {line.strip()!r} is not read")
    if current is not None:
        raise CheckError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def flatten(subcircuits: Dict[str, Subcircuit],
            top: str = CELL) -> Tuple[Tuple[str, ...], List[Device]]:
    """The top subcircuit's pins and its devices with the hierarchy expanded.

    An inner net is named by the instance path and its own name, as in
    pair/net. A device is named by the path and its own name.
    """
    if top.lower() not in subcircuits:
        raise CheckError(f"the netlist has no subcircuit {top}")
    devices: List[Device] = []

    def expand(name: str, nets: Dict[str, str], path: str, depth: int) -> None:
        if depth > MAX_DEPTH:
            raise CheckError(f"the hierarchy under {top} is deeper than "
                             f"{MAX_DEPTH}, or holds itself")
        for number, fields in subcircuits[name.lower()].lines:
            model  = model_of(fields)
            inner  = [nets.get(net, f"{path}{net}") for net in device_nets(fields)]
            here   = fields[0][1:]
            if model.lower() in subcircuits:
                child = subcircuits[model.lower()]
                if len(inner) != len(child.pins):
                    raise CheckError(
                        f"line {number}: {fields[0]} gives {len(inner)} nets "
                        f"to {child.name}, which has {len(child.pins)} pins")
                expand(child.name, dict(zip(child.pins, inner)),
                       f"{path}{here}/", depth + 1)
            else:
                parameters = tuple(f for f in fields if "=" in f)
                devices.append(Device(
                    "X" + (path + here).replace("/", "_"), tuple(inner),
                    model, parameters))

    pins = subcircuits[top.lower()].pins
    expand(top, {pin: pin for pin in pins}, "", 0)
    return pins, devices


def shorted(device: Device) -> bool:
    """A MOS with drain, gate and source on one net, or a MIM on one net."""
    model = device.model.lower()
    if "fet" in model:
        if len(device.nets) != 4:
            raise CheckError(f"{device.name} of {device.model} has "
                             f"{len(device.nets)} terminals, not 4")
        drain, gate, source, _ = device.nets
        return drain == gate == source
    if "cap_mim" in model:
        if len(device.nets) != 2:
            raise CheckError(f"{device.name} of {device.model} has "
                             f"{len(device.nets)} terminals, not 2")
        return device.nets[0] == device.nets[1]
    raise CheckError(f"{device.name} is of {device.model}, which is neither "
                     "a MOS nor a MIM capacitor")


def flat_netlist(text: str, top: str = CELL) -> Tuple[str, int, int]:
    """The flat netlist without shorted devices, with the kept and dropped counts.

    The hierarchy is expanded first, because a switch dummy written S S S VSS
    in its subcircuit is shorted only once the block ties S to VSS.
    """
    pins, devices = flatten(read_subcircuits(text), top)
    kept = [device for device in devices if not shorted(device)]
    lines = [f"* {top} flattened by checks/compare.py, shorted devices dropped",
             f".subckt {top} {' '.join(pins)}"]
    lines += [" ".join((device.name,) + device.nets + (device.model,)
                       + device.parameters) for device in kept]
    lines += [f".ends {top}", ".end"]
    return "\n".join(lines) + "\n", len(kept), len(devices) - len(kept)


# ---- Netgen -----------------------------------------------------------------

MATCH          = "Circuits match uniquely."
FINAL          = re.compile(r"^Final result:\s*(.*)$")
# Lines that name an error anywhere in the report, including a property's
# two values (circuit1: 0.6 circuit2: 0.5).
ERROR_LINE     = re.compile(r"property errors|mismatches in properties|"
                            r"port errors|pin matching|do not match|"
                            r"\*\*\s*mismatch|circuit1:.*circuit2:",
                            re.IGNORECASE)


def judge_netgen(report: str) -> Verdict:
    """netgen's report: one final result, a unique match with no errors."""
    lines = report.splitlines()
    finals = [i for i, line in enumerate(lines) if FINAL.match(line.strip())]
    if len(finals) != 1:
        raise CheckError(f"the netgen report holds {len(finals)} final results, "
                         "not one")
    # The verdict may follow on the next line
    start  = finals[0]
    result = FINAL.match(lines[start].strip()).group(1).strip()
    tail   = [line.strip() for line in lines[start + 1:] if line.strip()]
    if not result and tail:
        result = tail.pop(0)
    if not result:
        raise CheckError("the netgen report's final result is empty")
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    passed = result == MATCH and not errors
    verdict_lines = [f"netgen final result: {result}"]
    verdict_lines += [f"netgen: {line}" for line in errors[:10]]
    verdict_lines.append("netgen PASS" if passed else "netgen FAIL")
    return Verdict(passed, verdict_lines)


def run_netgen(layout: Path, schematic: Path, folder: Path,
               cell: str = CELL) -> str:
    """Run netgen's LVS of one cell with the kit's setup; return its report."""
    netgen = shutil.which("netgen")
    if netgen is None:
        raise CheckError("netgen is not on PATH")
    setup = Path(os.environ.get("PDK_ROOT") or PDK_ROOT) / NETGEN_SETUP
    if not setup.is_file():
        raise CheckError(f"netgen setup {setup} does not exist")
    for path in (layout, schematic):
        if not path.is_file():
            raise CheckError(f"netlist {path} does not exist")
    report = folder / "netgen.report"
    if report.exists():
        report.unlink()
    command = [netgen, "-batch", "lvs", f"{layout.resolve()} {cell}",
               f"{schematic.resolve()} {cell}", str(setup), str(report.resolve())]
    try:
        run = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True, errors="replace",
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"netgen ran past {TIMEOUT_S} s in {folder}") from None
    (folder / "netgen.out").write_text(run.stdout + run.stderr, encoding="utf-8")
    if run.returncode != 0:
        raise CheckError(f"netgen exited with {run.returncode}, see "
                         f"{folder}/netgen.out")
    if not report.is_file():
        raise CheckError(f"netgen wrote no report {report}")
    return report.read_text(encoding="utf-8", errors="replace")


# ---- Check ------------------------------------------------------------------

DESCRIPTION = "Compare the Rust netlist of an amplifier with its xschem netlist."

EPILOG = textwrap.fill(
    f"The block's bench runs on both netlists through `signoff sim CONFIG "
    f"BENCH --schematic --samples 0` at {', '.join(CORNERS)}, without "
    f"mismatch. Each figure must agree within its tolerance: "
    + ", ".join(f"{t.figure} {t.limit:g} {'%' if t.relative else t.unit}"
                for t in TOLERANCES)
    + ". Relative differences are taken of the xschem figure. The Rust "
    f"netlist is then flattened, every MOS whose drain, gate and source "
    f"share one net and every MIM unit whose plates share one net are "
    f"dropped, and netgen with the kit's setup must match it to the xschem "
    f"netlist uniquely, without property or port errors. A missing tool, "
    f"file or figure, a failed or garbled run or an unread line is an error. "
    f"Exit 0 on PASS, 1 on FAIL, 2 on any error.", width=76)

BLOCK_TABLE = "blocks (--cell), with their configuration, bench and defaults:\n" + "\n".join(
    f"  {b.cell:<11} {str(b.config):<20} {b.bench:<4} --rust {b.rust} "
    f"--xschem {b.xschem} --work {b.work}" for b in BLOCKS.values())


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="compare.py", description=DESCRIPTION,
        epilog=EPILOG + "\n\n" + BLOCK_TABLE,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--cell", choices=sorted(BLOCKS), default=CELL,
                        help=f"block to compare, default {CELL}")
    parser.add_argument("--rust", type=Path,
                        help="Rust netlist, default the block's")
    parser.add_argument("--xschem", type=Path,
                        help="xschem netlist, default the block's")
    parser.add_argument("--work", type=Path,
                        help="folder of the runs, default the block's")
    return parser


def check(arguments: argparse.Namespace) -> Verdict:
    block          = BLOCKS[arguments.cell]
    rust_netlist   = arguments.rust or block.rust
    xschem_netlist = arguments.xschem or block.xschem
    work           = arguments.work or block.work
    work.mkdir(parents=True, exist_ok=True)

    # Figures of both netlists
    rust: Figures   = {}
    xschem: Figures = {}
    for corner in CORNERS:
        rust[corner]   = simulate(rust_netlist, corner, work / "rust" / corner,
                                  block)
        xschem[corner] = simulate(xschem_netlist, corner,
                                  work / "xschem" / corner, block)
    figures = judge_figures(rust, xschem)

    # Flat netlist and netgen
    flat, kept, dropped = flat_netlist(
        rust_netlist.read_text(encoding="ascii", errors="replace"), block.cell)
    flat_path = work / f"{block.cell}_flat.spice"
    flat_path.write_text(flat, encoding="ascii")
    netgen = judge_netgen(run_netgen(flat_path, xschem_netlist, work,
                                     block.cell))

    # Verdict
    failed = [name for name, verdict in (("figures", figures), ("netgen", netgen))
              if not verdict.passed]
    lines  = [f"compare {rust_netlist} with {xschem_netlist}"]
    lines += figures.lines
    lines.append(f"flat Rust netlist {flat_path}: {kept} devices kept, "
                 f"{dropped} shorted devices dropped")
    lines += netgen.lines
    lines.append(f"compare FAIL: {', '.join(failed)}" if failed
                 else "compare PASS")
    return Verdict(not failed, lines)


def main(argv: Sequence[str]) -> int:
    return check_command.run("compare", argument_parser(), argv, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
