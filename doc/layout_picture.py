#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout_picture.py   PNG picture of one cell of a GDS
# -----------------------------------------------------------------------------

import argparse
import struct
import sys
import textwrap
import zlib
from pathlib import Path
from typing import Sequence

PROJECT_ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT_ROOT / "checks"))

import check_command  # noqa: E402
from provenance import run_commit  # noqa: E402
from check_command import CheckError, Verdict  # noqa: E402

# The script runs under $PYTHON_EXE, which has the klayout module. Without it
# the run must fail with a message, so the import error is kept for check().
try:
    import klayout
    import klayout.db as db
    import klayout.lay as lay
    KLAYOUT_ERROR = ""
except ImportError as error:
    KLAYOUT_ERROR = str(error)

# ---- Settings ---------------------------------------------------------------

SCRIPT          = "doc/layout_picture.py"

# Picture width in pixels; the height follows the cell's aspect ratio.
MIN_WIDTH       = 100
MAX_WIDTH       = 4000

# Empty space on each side, as a share of the cell's larger side.
MARGIN_SHARE    = 0.04

LINE_WIDTH      = 1
OVERSAMPLING    = 1

# A GDS file opens with the HEADER record: length 6, type 0x00, datatype 0x02.
GDS_HEADER      = b"\x00\x06\x00\x02"

PNG_SIGNATURE   = b"\x89PNG\r\n\x1a\n"
PNG_END         = b"\x00\x00\x00\x00IEND\xaeB`\x82"

# Sources whose edits make a new picture: a change there that is not
# committed is named in the PNG beside the commit.
RUN_SOURCES     = ["src", "cells.toml", "Cargo.toml", "Cargo.lock", "Makefile", SCRIPT]

# Plain view settings, so that the picture holds the layout alone.
VIEW_SETTINGS   = {"grid-visible": "false", "text-lazy-rendering": "false",
                   "text-color": "#ffffff"}


# ---- Layout -----------------------------------------------------------------

def read_layout(path: Path):
    """The layout of one GDS file, which must exist and open as GDS."""
    if not path.is_file():
        raise CheckError(f"GDS file {path} does not exist")
    try:
        with path.open("rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if start != GDS_HEADER:
        raise CheckError(f"{path} is no GDS file: it does not open with a HEADER record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} as GDS: {error}") from None
    return layout


def top_cell(layout, name: str, path: Path):
    """The named cell, which must hold at least one shape."""
    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise CheckError(f"{path} holds no cell {name}; its top cells are {names}")
    if cell.bbox().empty():
        raise CheckError(f"cell {name} of {path} is empty")
    return cell


def drop_child_texts(layout, cell) -> None:
    """Removes the labels of every cell placed in the cell.

    The pin labels of the placed cells would cover the picture, so only the
    cell's own port labels are drawn."""
    for child_index in cell.called_cells():
        child = layout.cell(child_index)
        for layer_index in layout.layer_indexes():
            shapes = child.shapes(layer_index)
            texts  = list(shapes.each(db.Shapes.STexts))
            for text in texts:
                shapes.erase(text)


# ---- Drawing ----------------------------------------------------------------

def picture_box(cell):
    """The cell's bounding box in um with the margin around it."""
    box    = cell.dbbox()
    margin = MARGIN_SHARE * max(box.width(), box.height())
    return box.enlarged(margin, margin)


def picture_height(box, width: int) -> int:
    return max(1, round(width * box.height() / box.width()))


def draw(layout, cell, properties: Path, width: int):
    """The view of the cell to all levels in the given layer colours."""
    view = lay.LayoutView()
    for key, value in VIEW_SETTINGS.items():
        view.set_config(key, value)
    index = view.show_layout(layout, False)
    view.select_cell(cell.cell_index(), index)
    try:
        view.load_layer_props(str(properties), index, False)
    except RuntimeError as error:
        raise CheckError(f"cannot read layer properties {properties}: {error}") from None

    # Layers drawn
    # A properties file that names none of the cell's layers would give a
    # black picture, which is refused here.
    drawn = [node for node in view.each_layer()
             if node.visible and node.layer_index() >= 0
             and not cell.bbox_per_layer(node.layer_index()).empty()]
    if not drawn:
        raise CheckError(f"layer properties {properties} name no layer that "
                         f"cell {cell.name} draws on")

    view.max_hier()
    box    = picture_box(cell)
    height = picture_height(box, width)
    pixels = view.get_pixels_with_options(width, height, LINE_WIDTH, OVERSAMPLING, 0.0, box)
    return pixels.to_png_data(), len(drawn)


# ---- PNG text ---------------------------------------------------------------

def text_chunk(keyword: str, text: str) -> bytes:
    """One tEXt chunk, which holds Latin-1 text after a keyword."""
    try:
        data = keyword.encode("latin-1") + b"\x00" + text.encode("latin-1")
    except UnicodeEncodeError:
        raise CheckError(f"{text!r} holds a character that a PNG text chunk "
                         f"cannot hold") from None
    body = b"tEXt" + data
    return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body))


def with_texts(png: bytes, texts: dict) -> bytes:
    """The PNG with text chunks before its end chunk.

    KLayout's PixelBuffer writes no text chunks, so they are added to its
    bytes here."""
    if not png.startswith(PNG_SIGNATURE) or not png.endswith(PNG_END):
        raise CheckError("KLayout returned data that is no whole PNG")
    chunks = b"".join(text_chunk(keyword, text) for keyword, text in texts.items())
    return png[:-len(PNG_END)] + chunks + PNG_END


def png_size(png: bytes):
    """Width and height from the PNG's IHDR chunk."""
    return struct.unpack(">II", png[16:24])


# ---- Command line -----------------------------------------------------------

DESCRIPTION = "Draw one cell of a GDS file to all levels as a PNG picture."

EPILOG = textwrap.fill(
    f"The picture is WIDTH pixels wide, {MIN_WIDTH} to {MAX_WIDTH}, and as "
    f"tall as the cell's aspect ratio gives, with {MARGIN_SHARE:.0%} of the "
    f"cell's larger side empty on each side. The layers are drawn in the "
    f"colours of the given KLayout layer properties file, and only the "
    f"cell's own labels are drawn. The PNG holds tEXt chunks naming this "
    f"script, the GDS, the command given with --command and the commit of "
    f"the run. A missing GDS, a file that does not open as GDS, an unknown "
    f"or empty cell, a missing layer properties file or one that names none "
    f"of the cell's layers, a width out of range or a missing klayout module "
    f"is an error, and no PNG is written. Exit 0 when the PNG is written, 2 "
    f"on any error.", width=76)


def argument_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="layout_picture.py", description=DESCRIPTION, epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", type=Path, metavar="GDS",
                        help="GDS file, for example build/gds/miller_amp.gds")
    parser.add_argument("--cell", required=True,
                        help="cell to draw, for example miller_amp")
    parser.add_argument("--out", type=Path, required=True,
                        help="PNG to write, for example doc/miller_amp_layout.png")
    parser.add_argument("--width", type=int, required=True,
                        help="picture width in pixels")
    parser.add_argument("--layer-properties", type=Path, required=True,
                        help="KLayout layer properties file, for example "
                             "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    parser.add_argument("--command", required=True,
                        help="the command of the run, named in the PNG, "
                             "for example 'make picture'")
    return parser


def check(arguments: argparse.Namespace) -> Verdict:
    if KLAYOUT_ERROR:
        raise CheckError(f"the klayout module cannot be imported: {KLAYOUT_ERROR}")
    if not MIN_WIDTH <= arguments.width <= MAX_WIDTH:
        raise CheckError(f"width {arguments.width} px is outside "
                         f"{MIN_WIDTH} to {MAX_WIDTH} px")
    if not arguments.layer_properties.is_file():
        raise CheckError(f"layer properties file {arguments.layer_properties} "
                         f"does not exist")

    # Read
    layout = read_layout(arguments.gds)
    cell   = top_cell(layout, arguments.cell, arguments.gds)
    drop_child_texts(layout, cell)

    # Provenance text
    texts = {
        "Title":       f"Layout of {arguments.cell}",
        "Software":    f"{SCRIPT} with KLayout {klayout.__version__}",
        "Description": (f"Generated by {SCRIPT} from cell {arguments.cell} of "
                        f"{arguments.gds}. Do not edit. "
                        f"Command: {arguments.command}. "
                        f"Commit of the run: {run_commit(RUN_SOURCES)}. "
                        f"Layer properties: {arguments.layer_properties}."),
    }

    # Draw and write
    png, layers = draw(layout, cell, arguments.layer_properties, arguments.width)
    png         = with_texts(png, texts)
    try:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_bytes(png)
    except OSError as error:
        raise CheckError(f"cannot write {arguments.out}: {error}") from None

    width, height = png_size(png)
    return Verdict(True, [f"drew cell {arguments.cell} on {layers} layers",
                          f"wrote {arguments.out}, {width} x {height} px, "
                          f"{len(png)} bytes"])


def main(argv: Sequence[str]) -> int:
    return check_command.run("layout_picture", argument_parser(), argv, check)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
