# -----------------------------------------------------------------------------
# test_layout_picture.py   Drawn cases and refused inputs of layout_picture
# -----------------------------------------------------------------------------

import os
import struct
import subprocess
from pathlib import Path

import pytest

PROJECT_ROOT  = Path(__file__).resolve().parent.parent
CASES         = Path(__file__).resolve().parent / "cases"
SCRIPT        = PROJECT_ROOT / "doc" / "layout_picture.py"
DRAW          = Path(__file__).resolve().parent / "draw_rectangles.py"
COMMITTED_PNG = PROJECT_ROOT / "doc" / "miller_amp_layout.png"
PDK_ROOT      = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PROPERTIES    = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# A backstop only: each run takes well under a second.
TIMEOUT_S     = 120

EXIT_DONE     = 0
EXIT_ERROR    = 2

SQUARE        = "layout_picture_square"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


# ---- Runs -------------------------------------------------------------------

@pytest.fixture(scope="session")
def klayout_python():
    """An interpreter with the klayout module, or a failed test."""
    python = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("neither KLAYOUT_PYTHON nor PYTHON_EXE names an interpreter")
    probe = run([python, "-c", "import klayout.db, klayout.lay"])
    if probe.returncode != 0:
        pytest.fail(f"{python} cannot import klayout.db and klayout.lay: {probe.stderr}")
    if not PROPERTIES.is_file():
        pytest.fail(f"the kit's layer properties file {PROPERTIES} does not exist")
    return python


def run(command, environment=None):
    """One subprocess, where running past the backstop is a failure."""
    try:
        return subprocess.run([str(part) for part in command],
                              capture_output=True, text=True, env=environment,
                              timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command} ran past {TIMEOUT_S} s")


def draw(python, case, folder):
    """Draw tests/cases/CASE.txt into a GDS in the run folder."""
    gds  = folder / f"{case}.gds"
    done = run([python, DRAW, CASES / f"{case}.txt", gds])
    assert done.returncode == 0, done.stderr
    return gds


def picture(python, gds, out, cell=SQUARE, width=400, environment=None):
    return run([python, SCRIPT, gds, "--cell", cell, "--out", out,
                "--width", width, "--layer-properties", PROPERTIES,
                "--command", "pytest layout picture"], environment)


def chunks(png):
    """Type and data of every chunk of a PNG."""
    assert png.startswith(PNG_SIGNATURE)
    found, at = [], len(PNG_SIGNATURE)
    while at < len(png):
        length, kind = struct.unpack(">I4s", png[at:at + 8])
        found.append((kind, png[at + 8:at + 8 + length]))
        at += 12 + length
    return found


def size_and_texts(path):
    """Width, height and tEXt chunks of a PNG file."""
    found  = chunks(path.read_bytes())
    width, height = struct.unpack(">II", found[0][1][:8])
    texts  = dict(data.decode("latin-1").split("\x00", 1)
                  for kind, data in found if kind == b"tEXt")
    return width, height, texts


# ---- Drawn cases ------------------------------------------------------------

@pytest.mark.parametrize("width", [100, 400])
def test_small_gds_gives_png_of_asked_width(klayout_python, tmp_path, width):
    gds  = draw(klayout_python, SQUARE, tmp_path)
    out  = tmp_path / "square.png"
    done = picture(klayout_python, gds, out, width=width)
    assert done.returncode == EXIT_DONE, done.stderr
    found_width, found_height, texts = size_and_texts(out)
    assert (found_width, found_height) == (width, width)
    assert "Command: pytest layout picture." in texts["Description"]
    assert "Commit of the run: " in texts["Description"]
    assert texts["Software"].startswith("doc/layout_picture.py with KLayout ")


@pytest.mark.parametrize("width", [99, 4001])
def test_width_past_limit_fails(klayout_python, tmp_path, width):
    gds  = draw(klayout_python, SQUARE, tmp_path)
    out  = tmp_path / "square.png"
    done = picture(klayout_python, gds, out, width=width)
    assert done.returncode == EXIT_ERROR
    assert f"width {width} px is outside" in done.stderr
    assert not out.exists()


# ---- Refused inputs ---------------------------------------------------------

def test_missing_gds_fails(klayout_python, tmp_path):
    out  = tmp_path / "none.png"
    done = picture(klayout_python, tmp_path / "none.gds", out)
    assert done.returncode == EXIT_ERROR
    assert "does not exist" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("garble, message", [
    ("text",      "is no GDS file"),
    ("truncated", "cannot read"),
])
def test_garbled_gds_fails(klayout_python, tmp_path, garble, message):
    whole = draw(klayout_python, SQUARE, tmp_path).read_bytes()
    gds   = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a GDS file\n" if garble == "text" else whole[:len(whole) // 2])
    out   = tmp_path / "garbled.png"
    done  = picture(klayout_python, gds, out)
    assert done.returncode == EXIT_ERROR
    assert message in done.stderr
    assert not out.exists()


def test_unknown_cell_fails(klayout_python, tmp_path):
    gds  = draw(klayout_python, SQUARE, tmp_path)
    out  = tmp_path / "square.png"
    done = picture(klayout_python, gds, out, cell="nocell")
    assert done.returncode == EXIT_ERROR
    assert f"holds no cell nocell; its top cells are {SQUARE}" in done.stderr
    assert not out.exists()


def test_layer_unknown_to_properties_fails(klayout_python, tmp_path):
    case = "layout_picture_unknown_layer"
    gds  = draw(klayout_python, case, tmp_path)
    out  = tmp_path / "unknown.png"
    done = picture(klayout_python, gds, out, cell=case)
    assert done.returncode == EXIT_ERROR
    assert "name no layer that cell" in done.stderr
    assert not out.exists()


def test_missing_layer_properties_fails(klayout_python, tmp_path):
    gds  = draw(klayout_python, SQUARE, tmp_path)
    out  = tmp_path / "square.png"
    done = run([klayout_python, SCRIPT, gds, "--cell", SQUARE, "--out", out,
                "--width", 400, "--layer-properties", tmp_path / "none.lyp",
                "--command", "pytest layout picture"])
    assert done.returncode == EXIT_ERROR
    assert "none.lyp does not exist" in done.stderr
    assert not out.exists()


def test_missing_klayout_module_fails(klayout_python, tmp_path):
    # A stand-in klayout package ahead of the real one makes its import fail.
    stand_in = tmp_path / "stand_in" / "klayout"
    stand_in.mkdir(parents=True)
    (stand_in / "__init__.py").write_text("raise ImportError('stand-in')\n")
    gds         = draw(klayout_python, SQUARE, tmp_path)
    out         = tmp_path / "square.png"
    environment = dict(os.environ, PYTHONPATH=str(stand_in.parent))
    done        = picture(klayout_python, gds, out, environment=environment)
    assert done.returncode == EXIT_ERROR
    assert "the klayout module cannot be imported" in done.stderr
    assert not out.exists()


# ---- Committed picture ------------------------------------------------------

def test_committed_picture_names_its_run():
    assert COMMITTED_PNG.is_file(), f"{COMMITTED_PNG} does not exist; make picture draws it"
    width, _, texts = size_and_texts(COMMITTED_PNG)
    assert width == 1000
    assert "from cell miller_amp of build/gds/miller_amp.gds" in texts["Description"]
    assert "Command: make picture." in texts["Description"]
    assert "uncommitted" not in texts["Description"]
