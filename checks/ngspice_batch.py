# -----------------------------------------------------------------------------
# ngspice_batch.py   Batch ngspice runs and strict output reading
# -----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path
from typing import Dict, Sequence, Tuple

from check_command import CheckError

# ---- Settings ---------------------------------------------------------------

PDK_ROOT_DEFAULT = "/opt/pdk"
MODEL_LIBRARY    = "sky130A/libs.tech/combined/sky130.lib.spice"
TIMEOUT_S        = 300

# One thread a run, and the kit's models read as HSPICE writes them.
SPICEINIT        = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE      = re.compile(rf"^(\S+) = ({NUMBER})$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|aborted",
                        re.IGNORECASE)


# ---- Inputs -----------------------------------------------------------------

def model_library() -> Path:
    """The kit's combined model library under $PDK_ROOT."""
    library = Path(os.environ.get("PDK_ROOT") or PDK_ROOT_DEFAULT) / MODEL_LIBRARY
    if not library.is_file():
        raise CheckError(f"model library {library} does not exist")
    return library


# ---- Output -----------------------------------------------------------------

def parse_output(text: str, vectors: Sequence[str], begin: str,
                 end: str) -> Dict[str, float]:
    """Read the printed vectors between the two marks, strictly."""
    lines  = [line.strip() for line in text.splitlines()]
    begins = [i for i, line in enumerate(lines) if line == begin]
    ends   = [i for i, line in enumerate(lines) if line == end]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise CheckError("ngspice output lacks one ordered pair of "
                         f"{begin} and {end} marks")

    # Name = value lines only
    values = {}
    for line in lines[begins[0] + 1:ends[0]]:
        if not line:
            continue
        match = VALUE.match(line)
        if match is None:
            raise CheckError(f"ngspice output line {line!r} is garbled")
        add_value(values, match.group(1).lower(), float(match.group(2)))

    # Every vector present
    require(values, vectors)
    extra = [v for v in values if v not in vectors]
    if extra:
        raise CheckError(f"ngspice output holds unexpected {extra}")
    return values


def read_figures(text: str, names: Sequence[str]) -> Dict[str, float]:
    """Read each named figure that a bench echoes as "name = number".

    Every name must be printed exactly once with a finite number. A failed
    measure, an error line or a missing or garbled figure is an error, never
    a value.
    """
    if not names:
        raise CheckError("no figure was asked for")
    failed = [line.strip() for line in text.splitlines()
              if line.strip().endswith("failed!")]
    if failed:
        raise CheckError(f"ngspice reported: {failed[0]}")
    check_log(text, "")

    values: Dict[str, float] = {}
    for line in text.splitlines():
        parts = line.strip().split(" = ")
        if len(parts) != 2 or parts[0] not in names:
            continue
        name, field = parts
        if re.fullmatch(NUMBER, field.strip()) is None:
            raise CheckError(f"figure line {line.strip()!r} is garbled")
        add_value(values, name, float(field))

    require(values, names)
    return values


def add_value(values: Dict[str, float], name: str, number: float) -> None:
    """Record one printed value, which must be new and finite."""
    if name in values:
        raise CheckError(f"ngspice printed {name} twice")
    if not math.isfinite(number):
        raise CheckError(f"ngspice printed {name} = {number}")
    values[name] = number


def require(values: Dict[str, float], names: Sequence[str]) -> None:
    """Stop when any of the names was not printed."""
    missing = [name for name in names if name not in values]
    if missing:
        raise CheckError(f"ngspice output lacks {', '.join(missing)}")


def check_log(stdout: str, stderr: str) -> None:
    """Stop on any error line that ngspice wrote."""
    for line in (stdout + "\n" + stderr).splitlines():
        if ERROR_LINE.search(line):
            raise CheckError(f"ngspice reported: {line.strip()}")


# ---- Run --------------------------------------------------------------------

def run_deck(deck: str, run_root: Path, prefix: str,
             files: Sequence[Path] = ()) -> Tuple[str, Path]:
    """Run one deck in its own folder under run_root; return its output.

    Each of files is copied into the folder beside the deck, so that the
    deck's includes name them without a path, as the benches do.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH")
    for path in files:
        if not Path(path).is_file():
            raise CheckError(f"include {path} does not exist")
    run_root.mkdir(parents=True, exist_ok=True)
    stamp  = time.strftime("%Y%m%d-%H%M%S")
    folder = Path(tempfile.mkdtemp(prefix=f"{prefix}-{stamp}-", dir=run_root))
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="ascii")
    (folder / "deck.spice").write_text(deck, encoding="ascii")
    for path in files:
        shutil.copyfile(path, folder / Path(path).name)

    # ngspice has no wall-clock limit of its own; the decks bound their
    # iteration counts, and this timeout is a backstop.
    try:
        run = subprocess.run([ngspice, "-b", "deck.spice"], cwd=folder,
                             stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, errors="replace", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran past {TIMEOUT_S} s in {folder}") \
            from None
    (folder / "ngspice.out").write_text(run.stdout, encoding="utf-8")
    (folder / "ngspice.err").write_text(run.stderr, encoding="utf-8")
    check_log(run.stdout, run.stderr)
    if run.returncode != 0:
        raise CheckError(f"ngspice exited with {run.returncode}, see {folder}")
    return run.stdout, folder
