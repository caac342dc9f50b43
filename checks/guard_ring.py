#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# guard_ring.py   Closed, tied body-tap ring around every MOS device
# -----------------------------------------------------------------------------

import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path
from typing import Dict, List, NamedTuple, Optional, Sequence, Tuple

# ---- Settings ---------------------------------------------------------------

PDK_DEFAULT     = "sky130A"
LAYER_MAP_PATH  = "libs.tech/klayout/tech/{pdk}.lyp"

EXIT_PASS       = 0
EXIT_FAIL       = 1
EXIT_ERROR      = 2

# Every GDS stream starts with the HEADER record: length 6, type 0x0002.
GDS_HEADER      = b"\x00\x06\x00\x02"

DRAWN_LAYERS    = ["diff", "tap", "poly", "nwell", "nsdm", "psdm", "licon1",
                   "li1", "mcon", "met1", "via", "met2", "via2", "met3",
                   "via3", "met4"]
LABEL_LAYERS    = ["li1", "met1", "met2", "met3", "met4"]
LABEL_PURPOSES  = ["label", "pin"]

# The tie is traced up and down this stack only, so tap, diff, licon1 and
# the substrate can never complete it.
CONDUCTORS      = ["li1", "met1", "met2", "met3", "met4"]
CUTS            = ["mcon", "via", "via2", "via3"]

SUBSTRATE_PORT  = "VSS"
SIDES           = ["top", "bottom", "left", "right"]

# ---- Help -------------------------------------------------------------------

HELP = """\
usage: guard_ring.py [--layers MAP] GDS [GDS ...]

Checks that every MOS device of each layout sits in a closed body-tap ring
that is tied to a labelled port.

  MAP   KLayout layer properties file of the kit, default
        $PDK_ROOT/$PDK/libs.tech/klayout/tech/$PDK.lyp (PDK default sky130A)
  GDS   layout whose single top cell is checked flat

A MOS device is each merged diff polygon that poly crosses. It is PMOS when
its gate area lies inside nwell and NMOS otherwise. Its body ring is P+ tap
(tap and psdm, outside nwell) for NMOS and N+ tap (tap and nsdm, inside the
device's nwell) for PMOS. The device passes when one tap polygon and one li1
polygon over it each close a loop around the whole device, licon1 cuts in
both join them on all four sides, and the ring's li1 reaches a labelled port
through li1, mcon, met1 to met4 and their vias alone. A P+ ring must reach
VSS. One line is printed per device, then a verdict line. Exit 0 on PASS,
1 on FAIL, 2 on any error.
"""

# An interpreter without the klayout module is an error, never a failing
# device, so the import failure exits 2.
try:
    import klayout.db as db
except ImportError:
    print(f"guard_ring ERROR: {sys.executable} has no klayout module; run "
          "the check with the EDA Python ($PYTHON_EXE)", file=sys.stderr)
    sys.exit(EXIT_ERROR)


class GuardRingError(Exception):
    """A check that could not reach a verdict."""


# ---- Layer map --------------------------------------------------------------

def default_layer_map() -> Path:
    """The kit's layer properties file from PDK_ROOT and PDK."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GuardRingError("PDK_ROOT is not set, so the kit's layer map "
                             "cannot be found (set it or give --layers)")
    pdk = os.environ.get("PDK") or PDK_DEFAULT
    return Path(pdk_root) / pdk / LAYER_MAP_PATH.format(pdk=pdk)


def needed_names() -> List[str]:
    """Every layer name that the check takes from the map."""
    names  = [f"{layer}.drawing" for layer in DRAWN_LAYERS]
    names += [f"{layer}.{purpose}" for layer in LABEL_LAYERS
              for purpose in LABEL_PURPOSES]
    return names


def read_layer_map(path: Path) -> Dict[str, Tuple[int, int]]:
    """Layer numbers by name from entries such as 'diff.drawing - 65/20'."""
    if not path.is_file():
        raise GuardRingError(f"layer map {path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise GuardRingError(
            f"layer map {path} is not readable: {error}") from None

    # Name entries
    needed = needed_names()
    found: Dict[str, Tuple[int, int]] = {}
    for element in root.iter("name"):
        text = (element.text or "").strip()
        name, separator, numbers = text.partition(" - ")
        layer, slash, datatype = numbers.strip().partition("/")
        if not separator or not slash:
            continue
        if not (layer.isdigit() and datatype.isdigit()):
            continue
        name = name.strip()
        pair = (int(layer), int(datatype))
        if name in needed and found.get(name, pair) != pair:
            raise GuardRingError(f"layer map {path} gives {name} two numbers")
        found[name] = pair

    # Needed names
    missing = [name for name in needed if name not in found]
    if missing:
        raise GuardRingError(f"layer map {path} has no entry for "
                             f"{', '.join(missing)}")
    return {name: found[name] for name in needed}


# ---- Layout -----------------------------------------------------------------

class Layers(NamedTuple):
    drawn:  Dict[str, "db.Region"]
    labels: Dict[str, "db.Texts"]
    dbu:    float
    cell:   str


def read_layout(path: Path, layer_map: Dict[str, Tuple[int, int]]) -> Layers:
    """Read one GDS and flatten its single top cell into merged regions."""
    # File
    if not path.is_file():
        raise GuardRingError(f"GDS {path} does not exist")
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise GuardRingError(f"GDS {path} cannot be opened: {error}") from None
    if header != GDS_HEADER:
        raise GuardRingError(f"GDS {path} is not a GDS stream "
                             "(no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"GDS {path} cannot be read: {error}") from None

    # Top cell
    tops = layout.top_cells()
    if not tops:
        raise GuardRingError(f"GDS {path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GuardRingError(
            f"GDS {path} has {len(tops)} top cells ({names}), one is needed")
    top = tops[0]
    top.flatten(True)

    # Shapes and texts
    drawn  = {}
    labels = {}
    for layer in DRAWN_LAYERS:
        index = layout.layer(*layer_map[f"{layer}.drawing"])
        drawn[layer] = db.Region(top.shapes(index)).merged()
    for layer in LABEL_LAYERS:
        texts = db.Texts()
        for purpose in LABEL_PURPOSES:
            index = layout.layer(*layer_map[f"{layer}.{purpose}"])
            texts += db.Texts(top.shapes(index))
        labels[layer] = texts
    return Layers(drawn, labels, layout.dbu, top.name)


# ---- Devices ----------------------------------------------------------------

class Device(NamedTuple):
    body:   "db.Region"
    gate:   "db.Region"
    pmos:   bool
    centre: Tuple[float, float]


def find_devices(layers: Layers) -> List[Device]:
    """Each merged diff polygon under poly, left to right."""
    diff, poly, nwell = (layers.drawn[name] for name in ("diff", "poly", "nwell"))
    devices = []
    for polygon in diff.each():
        body = db.Region(polygon)
        gate = body & poly
        if gate.is_empty():
            continue
        pmos   = (gate - nwell).is_empty()
        centre = gate.bbox().center()
        devices.append(Device(body, gate, pmos,
                              (centre.x * layers.dbu, centre.y * layers.dbu)))
    devices.sort(key=lambda device: device.centre)
    return devices


# ---- Ring geometry ----------------------------------------------------------

def filled(polygon: "db.Polygon") -> "db.Region":
    """The polygon with its holes filled."""
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def hole_holding(polygon: "db.Polygon", body: "db.Region") -> Optional["db.Box"]:
    """Bounding box of the polygon's hole that holds the whole body."""
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (body - hole).is_empty():
            return hole.bbox()
    return None


def encloses(polygon: "db.Polygon", body: "db.Region") -> bool:
    """True when the polygon closes a loop around the whole body.

    li1 of the device itself may join the ring, so the body only has to lie
    within the ring's outline and touch one of its holes.
    """
    if polygon.holes() == 0 or not (body - filled(polygon)).is_empty():
        return False
    return not (body - db.Region(polygon)).is_empty()


def surrounds(polygon: "db.Polygon", body: "db.Region") -> bool:
    """True when the polygon's bounding box holds the whole body."""
    outer, inner = polygon.bbox(), body.bbox()
    return outer.contains(inner.p1) and outer.contains(inner.p2)


def open_sides(hole: "db.Box", cuts: "db.Region") -> List[str]:
    """Sides of the ring that hold no cut beside the hole's straight edges."""
    found = set()
    for cut in cuts.each():
        centre = cut.bbox().center()
        across = hole.left < centre.x < hole.right
        along  = hole.bottom < centre.y < hole.top
        if across and centre.y >= hole.top:
            found.add("top")
        if across and centre.y <= hole.bottom:
            found.add("bottom")
        if along and centre.x <= hole.left:
            found.add("left")
        if along and centre.x >= hole.right:
            found.add("right")
    return [side for side in SIDES if side not in found]


def side_words(sides: Sequence[str]) -> str:
    """'top side', 'top and left sides', 'top, left and right sides'."""
    if len(sides) == 1:
        return f"{sides[0]} side"
    return f"{', '.join(sides[:-1])} and {sides[-1]} sides"


# ---- Tie --------------------------------------------------------------------

def tied_ports(layers: Layers, ring: "db.Region") -> List[str]:
    """Labels that the ring's li1 reaches through li1, metal and vias."""
    drawn   = layers.drawn
    reached = {layer: db.Region() for layer in CONDUCTORS}
    reached["li1"] = drawn["li1"].interacting(ring)

    # Flood up and down the stack until nothing new is reached
    total = -1
    while total != sum(region.count() for region in reached.values()):
        total = sum(region.count() for region in reached.values())
        for lower, cut, upper in zip(CONDUCTORS, CUTS, CONDUCTORS[1:]):
            cuts = (drawn[cut].overlapping(reached[lower])
                    + drawn[cut].overlapping(reached[upper]))
            reached[lower] = (reached[lower]
                              + drawn[lower].overlapping(cuts)).merged()
            reached[upper] = (reached[upper]
                              + drawn[upper].overlapping(cuts)).merged()

    # Labels on reached shapes
    names = set()
    for layer in CONDUCTORS:
        for text in layers.labels[layer].interacting(reached[layer]).each():
            names.add(text.string)
    return sorted(names)


# ---- Judging ----------------------------------------------------------------

class Finding(NamedTuple):
    passed: bool
    stage:  int
    text:   str


def judge_ring(layers: Layers, device: Device, tap: "db.Polygon",
               hole: "db.Box", kind: str) -> Finding:
    """Judge one closed tap polygon as the device's ring."""
    drawn    = layers.drawn
    tap_area = db.Region(tap)

    # li1 loop over the tap
    loops = [polygon for polygon in drawn["li1"].overlapping(tap_area).each()
             if encloses(polygon, device.body)]
    if not loops:
        return Finding(False, 1, "ring open in li1")

    # licon1 joints and tie, best loop first
    best = None
    for loop in loops:
        li1_area = db.Region(loop)
        cuts     = drawn["licon1"].inside(tap_area).inside(li1_area)
        sides    = open_sides(hole, cuts)
        if sides:
            finding = Finding(False, 2, "ring not joined by licon1 on the "
                              + side_words(sides))
        else:
            ports = tied_ports(layers, li1_area)
            if kind == "P+":
                ports = [p for p in ports if p.upper() == SUBSTRATE_PORT]
            if ports:
                return Finding(True, 4, f"{kind} ring closed, tied to "
                               + ", ".join(ports))
            target  = SUBSTRATE_PORT if kind == "P+" else "a labelled port"
            finding = Finding(False, 3, f"{kind} ring not tied to {target} "
                              "through li1, metal and vias")
        if best is None or finding.stage > best.stage:
            best = finding
    return best


def judge_device(layers: Layers, device: Device) -> Finding:
    """Find and judge the body ring of one device."""
    drawn  = layers.drawn
    p_taps = drawn["tap"] & drawn["psdm"]
    n_taps = drawn["tap"] & drawn["nsdm"]
    if device.pmos:
        wells = drawn["nwell"].interacting(device.gate)
        right, wrong, kind, other = (n_taps & wells).merged(), p_taps, "N+", "P+"
    else:
        right, wrong, kind, other = (p_taps - drawn["nwell"]).merged(), n_taps, "P+", "N+"

    # Closed tap rings, innermost first
    rings = []
    for polygon in right.each():
        hole = hole_holding(polygon, device.body)
        if hole is not None:
            rings.append((hole.area(), polygon, hole))
    rings.sort(key=lambda ring: ring[0])

    # No closed ring of the body's type
    if not rings:
        if any(surrounds(p, device.body) for p in right.each()):
            return Finding(False, 0, "ring open in tap")
        if any(surrounds(p, device.body) for p in wrong.merged().each()):
            article = "an" if other == "N+" else "a"
            return Finding(False, 0, f"no {kind} ring; {article} {other} "
                           "ring surrounds it")
        return Finding(False, 0, "no ring")

    # Best ring
    best = None
    for _, polygon, hole in rings:
        finding = judge_ring(layers, device, polygon, hole, kind)
        if finding.passed:
            return finding
        if best is None or finding.stage > best.stage:
            best = finding
    return best


# ---- Command line -----------------------------------------------------------

def parse_arguments(argv: Sequence[str]) -> Tuple[Optional[Path], List[Path]]:
    """Split the optional --layers MAP from the GDS paths."""
    arguments = list(argv)
    layer_map = None
    if arguments[:1] == ["--layers"]:
        if len(arguments) < 2:
            raise GuardRingError("--layers needs a layer map path")
        layer_map = Path(arguments[1])
        arguments = arguments[2:]
    if not arguments or any(a.startswith("-") for a in arguments):
        raise GuardRingError("usage: guard_ring.py [--layers MAP] "
                             "GDS [GDS ...]")
    return layer_map, [Path(a) for a in arguments]


def main(argv: Sequence[str]) -> int:
    if argv[:1] in (["-h"], ["--help"]):
        print(HELP, end="")
        return EXIT_PASS

    # Every file is judged before anything is printed, so that a run which
    # stops on an error prints no PASS line.
    lines   = []
    count   = 0
    failed  = 0
    try:
        layer_map, paths = parse_arguments(argv)
        layer_numbers    = read_layer_map(layer_map or default_layer_map())
        for path in paths:
            layers  = read_layout(path, layer_numbers)
            devices = find_devices(layers)
            if not devices:
                raise GuardRingError(f"GDS {path} holds no MOS device "
                                     "(diff under poly)")
            noun = "device" if len(devices) == 1 else "devices"
            lines.append(f"file {path}, top cell {layers.cell}, "
                         f"{len(devices)} {noun}")
            for number, device in enumerate(devices, start=1):
                finding = judge_device(layers, device)
                word    = "PASS" if finding.passed else "FAIL"
                channel = "pmos" if device.pmos else "nmos"
                x, y    = device.centre
                lines.append(f"{word} device {number} {channel} at "
                             f"({x:.3f}, {y:.3f}) um: {finding.text}")
                count  += 1
                failed += 0 if finding.passed else 1
    except GuardRingError as error:
        print(f"guard_ring ERROR: {error}", file=sys.stderr)
        return EXIT_ERROR

    print("\n".join(lines))
    if failed:
        print(f"guard_ring FAIL: {failed} of {count} devices")
        return EXIT_FAIL
    print(f"guard_ring PASS: {count} devices in {len(paths)} files")
    return EXIT_PASS


if __name__ == "__main__":
    # A fault inside the check exits 2 as well, never 1 as Python would.
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as fault:
        print(f"guard_ring ERROR: internal fault, {type(fault).__name__}: "
              f"{fault}", file=sys.stderr)
        sys.exit(EXIT_ERROR)
