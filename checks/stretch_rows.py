#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# stretch_rows.py   Stretch rows of specification, report and pending list
# -----------------------------------------------------------------------------

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path
from typing import Dict, List, NamedTuple, Optional, Sequence, Set, Tuple

import check_command
from check_command import Verdict

# ---- Settings ---------------------------------------------------------------

FAMILY        = "stretch"
LICENCE_KEY   = "stretch:*"
SPEC_CHECK    = "spec"
MET           = "met"
MISSED        = "missed"

# A configuration whose layout is not drawn yet is judged on its schematic,
# and a row that needs the layout, such as the area, is not measured.
MET_SCHEMATIC    = "met on the schematic"
MISSED_SCHEMATIC = "missed on the schematic"
NOT_MEASURED     = "not measured"
STATES           = (MET, MISSED, MET_SCHEMATIC, MISSED_SCHEMATIC, NOT_MEASURED)
MISSED_STATES    = (MISSED, MISSED_SCHEMATIC)

# signoff writes each stretch row as one note of its spec check, for example
# "stretch row cmrr, missed: 66.2859 dB (at least 70) at ss_cold; ...".
# Every note that starts with NOTE_PREFIX must match NOTE_PATTERN, so a
# changed wording fails instead of hiding a row.
NOTE_PREFIX   = "stretch row"
NOTE_PATTERN  = re.compile(r"stretch row (?P<row>[A-Za-z0-9_.\-]+), "
                           r"(?P<state>[a-z][a-z ]*?): (?P<text>.*)")

NAME_PATTERN  = re.compile(r"[A-Za-z0-9_.\-]+")


class StretchRow(NamedTuple):
    configuration: str
    row:           str
    state:         str
    text:          str


class PendingRow(NamedTuple):
    line_number:   int
    configuration: str
    row:           str


class Report(NamedTuple):
    path:          Path
    configuration: str
    rows:          Optional[List[StretchRow]]
    faults:        List[str]


class Pending(NamedTuple):
    rows:          Optional[List[PendingRow]]
    faults:        List[str]


class Configuration(NamedTuple):
    path:          Path
    configuration: str
    rows:          Optional[List[str]]
    faults:        List[str]


# ---- Report -----------------------------------------------------------------

def folder_name(path: Path) -> str:
    """Configuration name from build/signoff/NAME/report.json."""
    return path.resolve().parent.name


def read_report(path: Path) -> Report:
    """The stretch rows of one report.json, or the faults that stop it."""
    fallback = folder_name(path)

    def failed(message: str, name: str = fallback) -> Report:
        return Report(path, name, None, [f"report {path}: {message}"])

    if not path.is_file():
        return failed("does not exist")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        return failed(f"is not readable JSON: {error}")
    if not isinstance(data, dict):
        return failed("is not a JSON object")

    # name
    name = data.get("name", fallback)
    if not isinstance(name, str) or not NAME_PATTERN.fullmatch(name):
        return failed(f"has the name {name!r}, which is no configuration name")

    # spec check notes
    checks = data.get("checks")
    if not isinstance(checks, dict):
        return failed("has no checks section", name)
    spec = checks.get(SPEC_CHECK)
    if not isinstance(spec, dict):
        return failed(f"has no {SPEC_CHECK} check", name)
    notes = spec.get("notes")
    if not isinstance(notes, list):
        return failed(f"has no notes in its {SPEC_CHECK} check", name)

    rows: List[StretchRow] = []
    faults: List[str] = []
    seen = set()
    for note in notes:
        if not isinstance(note, str):
            faults.append(f"report {path}: {SPEC_CHECK} note {note!r} is not text")
            continue
        if not note.startswith(NOTE_PREFIX):
            continue
        match = NOTE_PATTERN.fullmatch(note)
        if match is None:
            faults.append(f"report {path}: stretch note not understood: {note!r}")
            continue
        row, state = match.group("row"), match.group("state")
        if state not in STATES:
            faults.append(f"report {path}: stretch row {row} is {state!r}, "
                          f"not one of {', '.join(STATES)}")
            continue
        if row in seen:
            faults.append(f"report {path}: stretch row {row} is reported twice")
            continue
        seen.add(row)
        rows.append(StretchRow(name, row, state, match.group("text")))
    if faults:
        return Report(path, name, None, faults)
    return Report(path, name, rows, [])


# ---- Specification ----------------------------------------------------------

def read_toml(path: Path) -> Tuple[Optional[dict], Optional[str]]:
    """One TOML file as a table, or the reason it can't be read."""
    if not path.is_file():
        return None, "does not exist"
    try:
        return tomllib.loads(path.read_text(encoding="utf-8")), None
    except (OSError, UnicodeDecodeError) as error:
        return None, f"is not readable: {error}"
    except tomllib.TOMLDecodeError as error:
        return None, f"is not readable TOML: {error}"


def included_paths(data: dict) -> Tuple[List[str], Optional[str]]:
    """The include key as a list of paths, or the reason it is no such list."""
    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    if not isinstance(include, list) or not all(isinstance(entry, str) and entry
                                                for entry in include):
        return [], f"has the include {include!r}, which is no path or list of paths"
    return include, None


def stretch_rows_of(data: dict) -> Tuple[List[str], List[str]]:
    """Names of the [[spec]] rows of one file that have stretch = true."""
    spec = data.get("spec", [])
    if not isinstance(spec, list) or not all(isinstance(row, dict) for row in spec):
        return [], ["has a spec key that is no list of [[spec]] tables"]
    names:  List[str] = []
    faults: List[str] = []
    for number, row in enumerate(spec, start=1):
        stretch = row.get("stretch", False)
        if not isinstance(stretch, bool):
            faults.append(f"has stretch = {stretch!r} in spec row {number}, "
                          f"which is neither true nor false")
            continue
        if not stretch:
            continue
        name = row.get("name")
        if not isinstance(name, str) or not NAME_PATTERN.fullmatch(name):
            faults.append(f"has the name {name!r} in stretch row {number}, "
                          f"which is no row name")
            continue
        names.append(name)
    return names, faults


def read_configuration(path: Path, root: Optional[Path] = None) -> Configuration:
    """The stretch rows of one configuration and of every file it includes."""
    root     = Path.cwd() if root is None else root
    fallback = path.stem

    def failed(messages: List[str], name: str = fallback) -> Configuration:
        return Configuration(path, name, None,
                             [f"configuration {path}: {message}" for message in messages])

    top, reason = read_toml(path)
    if top is None:
        return failed([reason])

    # name
    name = top.get("name", fallback)
    if not isinstance(name, str) or not NAME_PATTERN.fullmatch(name):
        return failed([f"has the name {name!r}, which is no configuration name"])

    # files, depth first in include order
    rows:   List[str]              = []
    faults: List[str]              = []
    holder: Dict[str, str]         = {}
    read:   Set[Path]              = {path.resolve()}
    stack:  List[Tuple[str, dict]] = [(str(path), top)]
    while stack:
        label, data = stack.pop()
        subject = "" if label == str(path) else f"{label} "

        # stretch rows
        names, row_faults = stretch_rows_of(data)
        faults.extend(subject + fault for fault in row_faults)
        for row in names:
            if row in holder:
                faults.append(f"holds stretch row {row} in {holder[row]} "
                              f"and again in {label}")
                continue
            holder[row] = label
            rows.append(row)

        # included files
        include, include_fault = included_paths(data)
        if include_fault is not None:
            faults.append(subject + include_fault)
            continue
        children: List[Tuple[str, dict]] = []
        for entry in include:
            included = root / entry
            if included.resolve() in read:
                faults.append(f"{subject}includes {entry}, which is read already")
                continue
            read.add(included.resolve())
            data_included, reason = read_toml(included)
            if data_included is None:
                faults.append(f"{subject}includes {entry}, which {reason}")
                continue
            children.append((entry, data_included))
        stack.extend(reversed(children))

    if faults:
        return failed(faults, name)
    return Configuration(path, name, rows, [])


# ---- Pending list -----------------------------------------------------------

def read_pending(path: Path) -> Pending:
    """The stretch:NAME:ROW rows of the pending list, and its unparsed lines."""
    if not path.is_file():
        return Pending(None, [f"pending list {path} does not exist"])
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        return Pending(None, [f"pending list {path} is not readable: {error}"])

    rows: List[PendingRow] = []
    faults: List[str] = []
    first_line: Dict[Tuple[str, str], int] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        where  = f"{path} line {number}"
        fields = line.split(None, 1)
        key    = fields[0]
        reason = fields[1].strip() if len(fields) > 1 else ""

        # every family: NAME:CHECK or NAME:CHECK:ITEM
        parts = key.split(":")
        if len(parts) < 2 or not all(parts):
            faults.append(f"{where}: key {key!r} is not NAME:CHECK or "
                          f"NAME:CHECK:ITEM")
            continue
        if parts[0] != FAMILY or key == LICENCE_KEY:
            continue

        # stretch family: stretch:NAME:ROW with a reason
        if len(parts) != 3 or not all(NAME_PATTERN.fullmatch(part)
                                      for part in parts[1:]):
            faults.append(f"{where}: key {key!r} is not stretch:NAME:ROW")
            continue
        if not reason:
            faults.append(f"{where}: row {key} gives no figure or run")
            continue
        configuration, row = parts[1], parts[2]
        if (configuration, row) in first_line:
            faults.append(f"{where}: row {key} repeats line "
                          f"{first_line[(configuration, row)]}")
            continue
        first_line[(configuration, row)] = number
        rows.append(PendingRow(number, configuration, row))
    return Pending(rows, faults)


# ---- Judging ----------------------------------------------------------------

def counted(count: int, noun: str) -> str:
    return f"{count} {noun}" + ("" if count == 1 else "s")


def by_configuration(kind: str, inputs: Sequence, faults: List[str]) -> Dict:
    """Inputs by their configuration's name, each name given once."""
    named: Dict = {}
    for given in inputs:
        faults.extend(given.faults)
        if given.configuration in named:
            faults.append(f"{kind} {given.path}: configuration "
                          f"{given.configuration} is also given by "
                          f"{named[given.configuration].path}")
            continue
        named[given.configuration] = given
    return named


def judge(pending: Pending, reports: Sequence[Report],
          configurations: Sequence[Configuration]) -> Verdict:
    """Each specified and reported stretch row against the pending list."""
    faults: List[str] = list(pending.faults)
    lines:  List[str] = []

    configured = by_configuration("configuration", configurations, faults)
    by_name    = by_configuration("report", reports, faults)

    listed = {(row.configuration, row.row): row
              for row in (pending.rows or [])}

    # reported rows
    table: List[Tuple[str, str, str, str]] = []
    for report in by_name.values():
        for row in report.rows or []:
            key = f"{FAMILY}:{row.configuration}:{row.row}"
            if pending.rows is None:
                standing = "not judged"
            elif (row.configuration, row.row) in listed:
                standing = "listed"
            else:
                standing = "not listed"
            table.append((key, row.state, standing, row.text))
            if pending.rows is None:
                continue
            if row.state in MISSED_STATES and standing == "not listed":
                faults.append(f"{key} is reported {row.state} and the pending "
                              f"list has no row for it")
            # A row met on the schematic alone may stay until the layout
            # meets it, because a stretch row leaves only when it is met
            # after extraction (Lisma architecture, section 8.4).
            if row.state in (MET, NOT_MEASURED) and standing == "listed":
                line_number = listed[(row.configuration, row.row)].line_number
                faults.append(f"{key} is reported {row.state}, so its pending "
                              f"row (line {line_number}) must go")

    # pending rows that no report holds
    for row in pending.rows or []:
        key = f"{FAMILY}:{row.configuration}:{row.row}"
        report = by_name.get(row.configuration)
        if report is None:
            faults.append(f"{key} (pending line {row.line_number}) names a "
                          f"configuration whose report was not given")
        elif report.rows is None:
            table.append((key, "unread", "listed",
                          f"the report of {row.configuration} was not read"))
        elif not any(found.row == row.row for found in report.rows):
            faults.append(f"{key} (pending line {row.line_number}) names no "
                          f"stretch row of the report of {row.configuration}")

    # specification against report
    # An unread configuration or report is a fault of its own and is left
    # uncompared, so that one bad file gives one fault.
    for name, configuration in configured.items():
        report = by_name.get(name)
        if configuration.rows is None or (report is not None and report.rows is None):
            continue
        if report is None:
            faults.append(f"configuration {configuration.path}: {name} has no "
                          f"report among those given")
            continue
        noted = [row.row for row in report.rows]
        for row in configuration.rows:
            if row not in noted:
                faults.append(f"{FAMILY}:{name}:{row} is a stretch row of "
                              f"{configuration.path} and the report {report.path} "
                              f"does not note it")
        for row in noted:
            if row not in configuration.rows:
                faults.append(f"{FAMILY}:{name}:{row} is noted by the report "
                              f"{report.path} and is no stretch row of "
                              f"{configuration.path}")
    for name, report in by_name.items():
        if report.rows is not None and name not in configured:
            faults.append(f"report {report.path}: {name} has no configuration "
                          f"file among those given")

    # table
    if table:
        widths = [max(len(entry[column]) for entry in table) for column in range(3)]
        for entry in table:
            lines.append("  ".join(field.ljust(width) for field, width
                                   in zip(entry[:3], widths)) + "  " + entry[3])
    else:
        lines.append("no stretch row was reported")
    lines.extend(f"fault: {fault}" for fault in faults)

    # verdict
    if faults:
        lines.append(f"stretch rows FAIL: {counted(len(faults), 'fault')}")
        return Verdict(False, lines)
    missed = sum(1 for entry in table if entry[1] in MISSED_STATES)
    lines.append(f"stretch rows PASS: {counted(len(table), 'row')} in "
                 f"{counted(len(by_name), 'report')}, {missed} {MISSED} and listed")
    return Verdict(True, lines)


# ---- Command line -----------------------------------------------------------

USAGE = ("stretch_rows.py [-h] --config CONFIG [--config CONFIG ...] "
         "pending report [report ...]")

DESCRIPTION = """\
Hold the stretch rows of each configuration's specification against the
stretch rows that signoff reports, and the missed ones against the
stretch:NAME:ROW rows of the pending list."""

EPILOG = """\
Each configuration is one signoff/NAME.toml, read with every file that its
include key names, and further files that those include, by paths from the
current folder. Its name is the file's name key, or else its stem. Its
stretch rows are the [[spec]] rows with stretch = true.

Each report is one configuration's build/signoff/NAME/report.json. Its name
is the report's name key, or else the folder NAME. Its stretch rows are the
notes of its spec check that begin with "stretch row", each met, missed,
met on the schematic, missed on the schematic or not measured, as signoff
judged it.

Each configuration needs one report and each report one configuration, and
the report must note every stretch row of the specification and no other.
A row missed, on the layout or on the schematic, needs a stretch:NAME:ROW
row in the pending list, and such a row must name a stretch row of a given
report. A row met after extraction or not measured may hold no such row,
and a row met on the schematic alone may hold one or none. A missing, garbled or
incomplete configuration, included file or report and an unparsed pending
line fail. Rows of other families are parsed as NAME:CHECK[:ITEM] and left
alone. Exit 0 on PASS, 1 on FAIL, 2 on a usage error."""


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="stretch_rows.py", usage=USAGE, description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--config", type=Path, action="append", required=True,
                        metavar="CONFIG", dest="configurations",
                        help="one configuration, for example signoff/miller.toml; "
                             "given once for each configuration")
    parser.add_argument("pending", type=Path,
                        help="pending list, for example signoff/pending")
    parser.add_argument("reports", type=Path, nargs="+", metavar="report",
                        help="signoff reports, for example build/signoff/miller/report.json")
    return parser


def check(arguments: argparse.Namespace) -> Verdict:
    pending        = read_pending(arguments.pending)
    reports        = [read_report(path) for path in arguments.reports]
    configurations = [read_configuration(path) for path in arguments.configurations]
    return judge(pending, reports, configurations)


def main(argv: Sequence[str]) -> int:
    return check_command.run("stretch_rows", argument_parser(), argv, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
