#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_rectangles.py   Text case of rectangles to a GDS
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# ---- Settings ---------------------------------------------------------------

DATABASE_UNIT_UM = 0.001
EXIT_DONE        = 0
EXIT_ERROR       = 2

# Each line of a case is blank, a comment after #, a rectangle in nm as
# `LAYER/DATATYPE x0 y0 x1 y1`, or a label as `text LAYER/DATATYPE NAME x y`.
USAGE            = "usage: draw_rectangles.py CASE GDS (cell named after CASE, 1 nm units)"


def layer_pair(field: str):
    """'65/20' as the pair (65, 20)."""
    layer, _, datatype = field.partition("/")
    return int(layer), int(datatype)


def draw(case: Path, gds: Path) -> None:
    layout      = db.Layout()
    layout.dbu  = DATABASE_UNIT_UM
    cell        = layout.create_cell(case.stem)

    # Rectangles and labels
    for number, line in enumerate(case.read_text().splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            if fields[0] == "text" and len(fields) == 5:
                index = layout.layer(*layer_pair(fields[1]))
                x, y  = int(fields[3]), int(fields[4])
                cell.shapes(index).insert(
                    db.Text(fields[2], db.Trans(db.Vector(x, y))))
            elif len(fields) == 5:
                index = layout.layer(*layer_pair(fields[0]))
                cell.shapes(index).insert(db.Box(*map(int, fields[1:])))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{case}:{number}: cannot read {line!r}") from None

    layout.write(str(gds))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(USAGE, file=sys.stderr)
        sys.exit(EXIT_ERROR)
    try:
        draw(Path(sys.argv[1]), Path(sys.argv[2]))
    except (OSError, ValueError) as error:
        print(f"draw_rectangles error: {error}", file=sys.stderr)
        sys.exit(EXIT_ERROR)
    sys.exit(EXIT_DONE)
