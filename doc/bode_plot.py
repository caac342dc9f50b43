#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# bode_plot.py   Bode plot of the loop gain at several corners
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path
from typing import Dict, List, NamedTuple, Sequence, Tuple

PROJECT_ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT_ROOT / "checks"))

import check_command  # noqa: E402
from provenance import run_commit  # noqa: E402
from check_command import EXIT_ERROR, EXIT_PASS, CheckError, Verdict  # noqa: E402,F401

# ---- Settings ---------------------------------------------------------------

SCRIPT          = "doc/bode_plot.py"
HEADER          = ["frequency", "loop_db", "loop_phase"]

# The probe sweeps 0.1 Hz to 1 GHz, which is the plot's frequency axis.
FIRST_HZ        = 0.1
LAST_HZ         = 1e9

# The margin line sits at -180 deg plus the phase_margin row's 55 deg.
MARGIN_LIMIT    = 55.0

# About 200 points a curve keep the SVG near 16 KB.
CURVE_POINTS    = 200

# Axis steps
MAGNITUDE_STEP  = 20.0
PHASE_STEP      = 45.0

# Sources whose edits make a new run: a change there that is not committed
# is named in the SVG beside the commit.
RUN_SOURCES     = ["benches", "signoff", "src", "xschem", "cells.toml",
                   "Cargo.toml", "Cargo.lock", "Makefile", SCRIPT]

# Words of the drawing
TITLE           = "Loop gain of the extracted {cell}, unity-gain follower, 2 pF load"
CELL            = "miller_amp"
FOOTNOTE        = ("Dots mark each corner's unity crossing. Double-injection probe "
                   "between OUT and INN, bench bode.")

# Drawing, in SVG user units
WIDTH           = 720
PLOT_LEFT       = 72
PLOT_RIGHT      = 700
MAGNITUDE_TOP   = 44
MAGNITUDE_BASE  = 254
PHASE_TOP       = 286
PHASE_BASE      = 496
LEGEND_TOP      = 540
LINE_SPACE      = 17
BOTTOM_SPACE    = 9

# Colour and dash of each corner's curve, in the order given
STYLES          = [("#1f4e9c", ""), ("#b0302a", "7 3"),
                   ("#2e7d32", "2 2"), ("#7b3f99", "9 3 2 3")]


# ---- Loop gain files --------------------------------------------------------

class Curve(NamedTuple):
    frequency_hz: List[float]
    magnitude_db: List[float]
    phase_deg:    List[float]


NUMBER      = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
NON_FINITE  = re.compile(r"^[+-]?(?:nan|inf|infinity)$", re.IGNORECASE)


def parse_number(text: str, number: int) -> float:
    """One field of a data line, finite."""
    if NON_FINITE.match(text):
        raise CheckError(f"line {number}: value {text!r} is not finite")
    if not NUMBER.match(text):
        raise CheckError(f"line {number}: field {text!r} is no number")
    value = float(text)
    if not math.isfinite(value):
        raise CheckError(f"line {number}: value {text!r} is not finite")
    return value


def read_curve(path: Path) -> Curve:
    """A wrdata file of the bode bench: a header line, then one line a frequency.

    Lines that start with # are comments, which wrdata never writes, so that a
    test input can say how it was made. Blank lines at the end are dropped and
    any other blank line is garbled."""
    if not path.is_file():
        raise CheckError(f"loop gain file {path} does not exist")
    lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if not line.lstrip().startswith("#")]
    if not numbered:
        raise CheckError(f"loop gain file {path} is empty")

    # Header
    number, line = numbered[0]
    if line.split() != HEADER:
        raise CheckError(f"{path} line {number}: header {line.strip()!r} is not "
                         f"{' '.join(HEADER)}")

    # Data lines
    frequency, magnitude, phase = [], [], []
    try:
        for number, line in numbered[1:]:
            fields = line.split()
            if len(fields) != len(HEADER):
                raise CheckError(f"line {number}: {line.strip()!r} has "
                                 f"{len(fields)} fields, not {len(HEADER)}")
            hz, db, deg = (parse_number(field, number) for field in fields)
            if hz <= 0:
                raise CheckError(f"line {number}: frequency {hz:g} Hz is not positive")
            if frequency and hz <= frequency[-1]:
                raise CheckError(f"line {number}: frequency {hz:g} Hz does not "
                                 f"increase on {frequency[-1]:g} Hz")
            frequency.append(hz)
            magnitude.append(db)
            phase.append(deg)
    except CheckError as error:
        raise CheckError(f"{path} {error}") from None

    if len(frequency) < 2:
        raise CheckError(f"{path} holds {len(frequency)} data lines, at least 2 needed")
    # A relative allowance keeps the probe's 1e9 written as 1.000000000000e+09.
    if frequency[0] < FIRST_HZ * (1 - 1e-9) or frequency[-1] > LAST_HZ * (1 + 1e-9):
        raise CheckError(f"{path} spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"outside the plot's {FIRST_HZ:g} to {LAST_HZ:g} Hz")
    return Curve(frequency, magnitude, phase)


# ---- Figures ----------------------------------------------------------------

class Figures(NamedTuple):
    gain_db:    float   # at the first frequency, which stands for DC
    unity_hz:   float
    phase_deg:  float   # at the unity crossing
    margin_deg: float


def interpolate(x0: float, x1: float, y0: float, y1: float, x: float) -> float:
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def figures(curve: Curve) -> Figures:
    """DC gain, first fall through 0 dB and the phase margin there.

    The crossing and the phase at it are interpolated linearly in frequency,
    as ngspice's meas does in the probe, so the figures match the bench's."""
    frequency, magnitude, phase = curve

    # Negative feedback at DC puts the phase of T within 90 deg of zero there.
    if abs(phase[0]) >= 90.0:
        raise CheckError(f"loop gain at {frequency[0]:g} Hz has phase "
                         f"{phase[0]:.2f} deg, so T is not positive at DC: "
                         f"no negative feedback")

    # First fall through 0 dB, a point at exactly 0 dB being the crossing
    for index in range(len(frequency) - 1):
        if magnitude[index] > 0.0 >= magnitude[index + 1]:
            break
    else:
        raise CheckError(f"loop gain never falls through 0 dB between "
                         f"{frequency[0]:g} and {frequency[-1]:g} Hz "
                         f"({min(magnitude):.4f} to {max(magnitude):.4f} dB)")

    # Crossing and phase there
    f0, f1   = frequency[index], frequency[index + 1]
    unity_hz = interpolate(magnitude[index], magnitude[index + 1], f0, f1, 0.0)
    at_unity = interpolate(f0, f1, phase[index], phase[index + 1], unity_hz)
    return Figures(magnitude[0], unity_hz, at_unity, 180.0 + at_unity)


def decimated(curve: Curve, points: int = CURVE_POINTS) -> Curve:
    """Every n-th point, first and last kept, about `points` in all."""
    count = len(curve.frequency_hz)
    step  = max(1, (count - 1) // points)
    keep  = list(range(0, count, step))
    if keep[-1] != count - 1:
        keep.append(count - 1)
    return Curve(*([column[i] for i in keep] for column in curve))


# ---- Provenance -------------------------------------------------------------

def comment_text(text: str) -> str:
    """Text that an XML comment can hold: no double hyphen, no hyphen at the end."""
    if "--" in text or text.endswith("-"):
        raise CheckError(f"{text!r} holds '--' or ends in '-', which an XML "
                         f"comment cannot hold")
    return text


# ---- Drawing ----------------------------------------------------------------

DECADE_NAMES = {-1: "0.1", 0: "1", 1: "10", 2: "100", 3: "1k", 4: "10k",
                5: "100k", 6: "1M", 7: "10M", 8: "100M", 9: "1G"}


def x_of(frequency_hz: float) -> float:
    span = math.log10(LAST_HZ) - math.log10(FIRST_HZ)
    part = (math.log10(frequency_hz) - math.log10(FIRST_HZ)) / span
    return PLOT_LEFT + part * (PLOT_RIGHT - PLOT_LEFT)


def y_scale(low: float, high: float, top: float, base: float):
    return lambda value: base - (value - low) / (high - low) * (base - top)


def axis_range(values: Sequence[float], step: float,
               must_hold: Sequence[float]) -> Tuple[float, float]:
    """Whole steps around the values and the marked lines."""
    low  = math.floor(min(list(values) + list(must_hold)) / step) * step
    high = math.ceil(max(list(values) + list(must_hold)) / step) * step
    return low, high


def number(value: float) -> str:
    return f"{value:.1f}".rstrip("0").rstrip(".")


def points_text(xs: Sequence[float], ys: Sequence[float]) -> str:
    return " ".join(f"{number(x)},{number(y)}" for x, y in zip(xs, ys))


def escape(text: str) -> str:
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


def panel(elements: List[str], top: float, base: float, low: float,
          high: float, step: float, title: str, ticks_named: bool) -> None:
    """Frame, grid, tick labels and axis title of one panel."""
    y = y_scale(low, high, top, base)

    # Grid
    minor, major = [], []
    for decade in range(round(math.log10(FIRST_HZ)), round(math.log10(LAST_HZ)) + 1):
        major.append(f"M{number(x_of(10.0 ** decade))} {top}V{base}")
        if decade < round(math.log10(LAST_HZ)):
            for multiple in range(2, 10):
                minor.append(f"M{number(x_of(multiple * 10.0 ** decade))} {top}V{base}")
    level = low
    while level <= high + step / 2:
        major.append(f"M{PLOT_LEFT} {number(y(level))}H{PLOT_RIGHT}")
        level += step
    elements.append(f'<path d="{"".join(minor)}" fill="none" stroke="#eeeeee"/>')
    elements.append(f'<path d="{"".join(major)}" fill="none" stroke="#cccccc"/>')
    elements.append(f'<rect x="{PLOT_LEFT}" y="{top}" width="{PLOT_RIGHT - PLOT_LEFT}" '
                    f'height="{base - top}" fill="none" stroke="#444444"/>')

    # Tick labels
    level = low
    while level <= high + step / 2:
        elements.append(f'<text x="{PLOT_LEFT - 6}" y="{number(y(level) + 4)}" '
                        f'text-anchor="end">{number(level)}</text>')
        level += step
    if ticks_named:
        for decade, name in DECADE_NAMES.items():
            elements.append(f'<text x="{number(x_of(10.0 ** decade))}" y="{base + 16}" '
                            f'text-anchor="middle">{name}</text>')

    # Axis title
    middle = (top + base) / 2
    elements.append(f'<text x="18" y="{number(middle)}" text-anchor="middle" '
                    f'transform="rotate(-90 18 {number(middle)})">{title}</text>')


def curve_style(colour: str, dash: str) -> str:
    """Stroke attributes of one corner's curve and its legend line."""
    style = f'fill="none" stroke="{colour}" stroke-width="1.5"'
    if dash:
        style += f' stroke-dasharray="{dash}"'
    return style


def marked_line(elements: List[str], y: float, label: str) -> None:
    """A dashed line across the panel, labelled at its left end, where the
    curves stay far from both marked levels."""
    elements.append(f'<path d="M{PLOT_LEFT} {number(y)}H{PLOT_RIGHT}" '
                    f'fill="none" stroke="#000000" stroke-dasharray="4 4"/>')
    elements.append(f'<text x="{PLOT_LEFT + 6}" y="{number(y - 4)}">'
                    f'{escape(label)}</text>')


def svg_text(curves: Dict[str, Curve], found: Dict[str, Figures],
             provenance: str, cell: str = CELL) -> str:
    """The whole SVG: title, two panels, curves, marked lines and legend."""
    margin_line = -180.0 + MARGIN_LIMIT
    magnitudes  = [v for c in curves.values() for v in c.magnitude_db]
    phases      = [v for c in curves.values() for v in c.phase_deg]
    db_low, db_high   = axis_range(magnitudes, MAGNITUDE_STEP, [0.0])
    deg_low, deg_high = axis_range(phases, PHASE_STEP, [0.0, -180.0])
    y_db  = y_scale(db_low, db_high, MAGNITUDE_TOP, MAGNITUDE_BASE)
    y_deg = y_scale(deg_low, deg_high, PHASE_TOP, PHASE_BASE)
    # The legend holds a line a corner and the footnote.
    height = LEGEND_TOP + len(found) * LINE_SPACE + BOTTOM_SPACE

    elements = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f"<!-- {provenance} -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" '
        f'viewBox="0 0 {WIDTH} {height}" font-family="sans-serif" font-size="11">',
        f'<rect width="{WIDTH}" height="{height}" fill="#ffffff"/>',
        f'<text x="{WIDTH / 2:g}" y="24" text-anchor="middle" font-size="13">'
        f"{escape(TITLE.format(cell=cell))}</text>",
        '<g fill="#000000">',
    ]

    # Panels
    panel(elements, MAGNITUDE_TOP, MAGNITUDE_BASE, db_low, db_high,
          MAGNITUDE_STEP, "Magnitude (dB)", False)
    panel(elements, PHASE_TOP, PHASE_BASE, deg_low, deg_high,
          PHASE_STEP, "Phase (deg)", True)
    elements.append(f'<text x="{(PLOT_LEFT + PLOT_RIGHT) / 2:g}" y="{PHASE_BASE + 32}" '
                    f'text-anchor="middle">Frequency (Hz)</text>')
    elements.append("</g>")

    # Marked lines
    marked_line(elements, y_db(0.0), "0 dB")
    marked_line(elements, y_deg(margin_line),
                f"{number(margin_line)} deg = -180 + {number(MARGIN_LIMIT)} deg margin")

    # Curves and crossings
    for (corner, curve), (colour, dash) in zip(curves.items(), STYLES):
        drawn = decimated(curve)
        xs    = [x_of(f) for f in drawn.frequency_hz]
        style = curve_style(colour, dash)
        elements.append(f'<polyline {style} points="'
                        f'{points_text(xs, [y_db(v) for v in drawn.magnitude_db])}"/>')
        elements.append(f'<polyline {style} points="'
                        f'{points_text(xs, [y_deg(v) for v in drawn.phase_deg])}"/>')
        figure = found[corner]
        x      = number(x_of(figure.unity_hz))
        elements.append(f'<circle cx="{x}" cy="{number(y_db(0.0))}" r="3" fill="{colour}"/>')
        elements.append(f'<circle cx="{x}" cy="{number(y_deg(figure.phase_deg))}" '
                        f'r="3" fill="{colour}"/>')

    # Legend
    for row, ((corner, figure), (colour, dash)) in enumerate(zip(found.items(), STYLES)):
        y     = LEGEND_TOP + row * LINE_SPACE
        style = curve_style(colour, dash)
        elements.append(f'<path d="M{PLOT_LEFT} {y - 4}h36" {style}/>')
        elements.append(
            f'<text x="{PLOT_LEFT + 44}" y="{y}">{escape(corner)}: DC gain '
            f"{figure.gain_db:.2f} dB, unity crossing {figure.unity_hz / 1e6:.3f} MHz, "
            f"phase margin {figure.margin_deg:.2f} deg</text>")
    y = LEGEND_TOP + len(found) * LINE_SPACE
    elements.append(f'<text x="{PLOT_LEFT}" y="{y}" fill="#444444">'
                    f"{escape(FOOTNOTE)}</text>")
    elements.append("</svg>")
    return "\n".join(elements) + "\n"


# ---- Command line -----------------------------------------------------------

DESCRIPTION = ("Draw the Bode plot of the loop gain, magnitude and phase, "
               "from the bode bench's files of several corners.")

EPILOG = textwrap.fill(
    f"Each input is CORNER=FILE, where FILE is loop_gain.txt that the bode "
    f"bench writes with wrdata in its run's folder: a header line "
    f"'{' '.join(HEADER)}' and one line a frequency, increasing, between "
    f"{FIRST_HZ:g} Hz and {LAST_HZ:g} Hz. The DC gain is the magnitude at "
    f"the first frequency. The unity crossing is the first fall through 0 dB "
    f"and the phase margin is 180 deg plus the phase there, both interpolated "
    f"linearly in frequency as the probe's meas does. The SVG opens with an "
    f"XML comment naming this script, the command given with --command and "
    f"the commit of the run. A missing or empty file, a wrong header, a "
    f"garbled or short line, a value that is not finite, a frequency that "
    f"does not increase, a loop gain that is not positive at DC or never "
    f"falls through 0 dB is an error, and no SVG is written. Exit 0 when the "
    f"SVG is written, 2 on any error.", width=76)


def corner_file(text: str) -> Tuple[str, Path]:
    corner, equals, path = text.partition("=")
    if not equals or not re.match(r"^\w+$", corner) or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FILE")
    return corner, Path(path)


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="bode_plot.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("inputs", type=corner_file, nargs="+", metavar="CORNER=FILE",
                        help="a corner's name and its loop gain file, "
                             f"at most {len(STYLES)}")
    parser.add_argument("--out", type=Path, required=True,
                        help="SVG to write, for example doc/miller_amp_bode.svg")
    parser.add_argument("--cell", default=CELL,
                        help=f"amplifier named in the title, default {CELL}")
    parser.add_argument("--command", required=True,
                        help="the command of the run, named in the SVG, "
                             "for example 'make bode'")
    return parser


def check(arguments: argparse.Namespace) -> Verdict:
    corners = [corner for corner, _ in arguments.inputs]
    if len(set(corners)) != len(corners):
        raise CheckError(f"a corner is given twice: {', '.join(corners)}")
    if len(corners) > len(STYLES):
        raise CheckError(f"{len(corners)} corners given, at most {len(STYLES)} drawn")

    # Read and measure
    curves = {corner: read_curve(path) for corner, path in arguments.inputs}
    found  = {}
    for corner, curve in curves.items():
        try:
            found[corner] = figures(curve)
        except CheckError as error:
            raise CheckError(f"{corner}: {error}") from None

    # Provenance comment
    inputs     = ", ".join(f"{corner} {path}" for corner, path in arguments.inputs)
    provenance = comment_text(
        f"Generated by {SCRIPT} from bench runs. Do not edit. "
        f"Command: {arguments.command}. Commit of the run: {run_commit(RUN_SOURCES)}. "
        f"Inputs: {inputs}.")

    # Write
    text = svg_text(curves, found, provenance, arguments.cell)
    try:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text, encoding="utf-8")
    except OSError as error:
        raise CheckError(f"cannot write {arguments.out}: {error}") from None

    lines = [f"{corner} gain_db = {figure.gain_db:.4f}, "
             f"ugbw_mhz = {figure.unity_hz / 1e6:.5f}, "
             f"pm_deg = {figure.margin_deg:.4f}"
             for corner, figure in found.items()]
    lines.append(f"wrote {arguments.out}, {len(text.encode('utf-8'))} bytes")
    return Verdict(True, lines)


def main(argv: Sequence[str]) -> int:
    return check_command.run("bode_plot", argument_parser(), argv, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
