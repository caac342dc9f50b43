#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lef_read.py   OpenROAD reads each LEF view
# -----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import List, NamedTuple, Optional, Sequence

import check_command
from check_command import EXIT_ERROR, EXIT_FAIL, EXIT_PASS, CheckError, Verdict

# ---- Settings ---------------------------------------------------------------

PDK_ROOT_DEFAULT = "/opt/pdk"
TECH_LEF         = ("sky130A/libs.ref/sky130_fd_sc_hd/techlef/"
                    "sky130_fd_sc_hd__nom.tlef")
OPENROAD         = "openroad"
TIMEOUT_S        = 120

MASTER_MARK      = "lef_read_master"
DONE_MARK        = "lef_read_done"

# OpenROAD reports a refused LEF as an ODB error, or as an ODB warning that
# quotes the LEF parser's error, and then goes on; both fail the view.
REFUSAL          = re.compile(r"\[ERROR [A-Z]+-\d+\]|\[WARNING ODB-\d+\] Error"
                              r"|LEFPARS|discarded", re.IGNORECASE)
TECH_READ        = re.compile(r"LEF file: .*, created (\d+) layers")


LefReadError = CheckError


class Result(NamedTuple):
    name:    str
    passed:  bool
    message: str


# ---- Script -----------------------------------------------------------------

def tcl_quote(path: Path) -> str:
    """A path as a braced Tcl word."""
    text = str(path)
    if any(c in text for c in "{}\\"):
        raise LefReadError(f"path {text!r} holds a brace or a backslash")
    return "{" + text + "}"


def script(tech_lef: Path, lef: Path) -> str:
    """Read the technology LEF, then one view, then list the masters made."""
    return "\n".join([
        f"read_lef {tcl_quote(tech_lef)}",
        f"read_lef {tcl_quote(lef)}",
        "foreach library [[ord::get_db] getLibs] {",
        "    foreach master [$library getMasters] {",
        f"        puts \"{MASTER_MARK} [$master getName]\"",
        "    }",
        "}",
        f"puts {DONE_MARK}",
        "",
    ])


# ---- Judging ----------------------------------------------------------------

def judge(output: str, return_code: int, name: str) -> Result:
    """Judge OpenROAD's output for one view that should define macro name."""
    lines = output.splitlines()
    if not any(TECH_READ.search(line) for line in lines):
        raise LefReadError(f"{name}: OpenROAD output does not show the "
                           "technology LEF read")
    refusals = [line.strip() for line in lines if REFUSAL.search(line)]
    if refusals:
        return Result(name, False, f"refused: {refusals[0]}")
    if return_code != 0:
        raise LefReadError(f"{name}: OpenROAD exited with {return_code} "
                           "and reported no LEF error")
    if DONE_MARK not in (line.strip() for line in lines):
        raise LefReadError(f"{name}: OpenROAD output ends before the master "
                           "list")
    masters = [line.split()[1] for line in lines
               if line.startswith(MASTER_MARK + " ") and len(line.split()) == 2]
    if name not in masters:
        found = ", ".join(masters) or "none"
        return Result(name, False, f"no macro {name} created (found {found})")
    return Result(name, True, f"macro {name} created")


# ---- Run --------------------------------------------------------------------

def find_openroad(openroad: str) -> str:
    path = shutil.which(openroad)
    if path is None:
        raise LefReadError(f"OpenROAD ({openroad}) is not installed or not "
                           "on PATH")
    return path


def read_one(openroad: str, tech_lef: Path, lef: Path,
             name: Optional[str] = None) -> Result:
    """Run OpenROAD on one view; the macro is expected to carry name."""
    name = name or lef.stem
    if not tech_lef.is_file():
        raise LefReadError(f"technology LEF {tech_lef} does not exist")
    if not lef.is_file():
        raise LefReadError(f"LEF {lef} does not exist")
    executable = find_openroad(openroad)
    with tempfile.TemporaryDirectory(prefix="lef_read_") as folder:
        tcl = Path(folder) / "read.tcl"
        tcl.write_text(script(tech_lef.resolve(), lef.resolve()))
        try:
            run = subprocess.run([executable, "-no_init", "-exit", str(tcl)],
                                 cwd=folder, capture_output=True, text=True,
                                 timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise LefReadError(f"{name}: OpenROAD ran past {TIMEOUT_S} s") \
                from None
    return judge(run.stdout + run.stderr, run.returncode, name)


def read_all(openroad: str, tech_lef: Path, lef_folder: Path) -> List[Result]:
    """Read every LEF in a folder, each in its own OpenROAD run."""
    if not lef_folder.is_dir():
        raise LefReadError(f"LEF folder {lef_folder} does not exist")
    views = sorted(lef_folder.glob("*.lef"))
    if not views:
        raise LefReadError(f"LEF folder {lef_folder} holds no .lef file")
    return [read_one(openroad, tech_lef, view) for view in views]


def default_tech_lef() -> Path:
    return Path(os.environ.get("PDK_ROOT", PDK_ROOT_DEFAULT)) / TECH_LEF


# ---- Command line -----------------------------------------------------------

DESCRIPTION = ("Read the kit's technology LEF and then each LEF view in "
               "OpenROAD, and require a macro of the view's file name.")

EPILOG = """\
Each view is read in its own OpenROAD run. A view passes when OpenROAD
reports no LEF error and creates a macro whose name is the file name without
.lef. Exit 0 on PASS, 1 on FAIL, 2 on any error."""


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="lef_read.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("lef_folder", type=Path,
                        help="folder of LEF views, for example lef")
    parser.add_argument("--tech-lef", type=Path, default=None,
                        help="technology LEF, default the kit's "
                             "sky130_fd_sc_hd__nom.tlef under $PDK_ROOT")
    parser.add_argument("--openroad", default=OPENROAD,
                        help="OpenROAD executable, default openroad")
    return parser


def check(arguments: argparse.Namespace) -> Verdict:
    tech_lef = arguments.tech_lef or default_tech_lef()
    results  = read_all(arguments.openroad, tech_lef, arguments.lef_folder)
    lines    = [f"{r.name:<24} {'PASS' if r.passed else 'FAIL'}  {r.message}"
                for r in results]
    passed   = all(result.passed for result in results)
    lines.append("lef_read PASS" if passed else "lef_read FAIL")
    return Verdict(passed, lines)


def main(argv: Sequence[str]) -> int:
    return check_command.run("lef_read", argument_parser(), argv, check)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
