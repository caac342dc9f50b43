# -----------------------------------------------------------------------------
# test_tail_replica.py   Tail replica of the benches equal to M5
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC    = PROJECT_ROOT / "xschem" / "folded_amp.sch"
REPLICA      = PROJECT_ROOT / "benches" / "folded_tail.inc"
SIZE_KEYS    = ("L", "W", "nf")


# ---- Readers ----------------------------------------------------------------

def schematic_size(text, device):
    """L, W and nf of one device's symbol line in an xschem schematic."""
    lines = [line for line in text.splitlines()
             if re.search(rf"\{{name={device} ", line)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} symbol lines name {device}")
    return size_of(lines[0], device)


def replica_size(text):
    """L, W and nf of the replica instance, its continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = [line for line in joined.splitlines()
             if line.startswith("Xtail_replica ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines hold Xtail_replica")
    return size_of(lines[0], "Xtail_replica")


def size_of(line, what):
    size = {}
    for key in SIZE_KEYS:
        found = re.findall(rf"\b{key}=([0-9.]+)\b", line)
        if len(found) != 1:
            raise ValueError(f"{what} gives {key} {len(found)} times")
        size[key] = float(found[0])
    return size


# ---- Project files ----------------------------------------------------------

def test_replica_has_the_size_of_m5():
    # The tail bench reads M5's margin from the replica alone, so a resized
    # M5 with an old replica would print a margin of another device.
    assert replica_size(REPLICA.read_text()) == schematic_size(SCHEMATIC.read_text(), "M5")


# ---- Cases ------------------------------------------------------------------

M5_LINE      = "C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M5 L=1 W=104 nf=13 mult=1}"
REPLICA_TEXT = "Xtail_replica d g vdd vdd sky130_fd_pr__pfet_01v8\n+ L=1 W=104 nf=13 ad=16.24\n"


def test_equal_sizes_read_alike():
    assert replica_size(REPLICA_TEXT) == schematic_size(M5_LINE, "M5")


def test_wider_m5_differs():
    wider = M5_LINE.replace("W=104", "W=112")
    assert replica_size(REPLICA_TEXT) != schematic_size(wider, "M5")


def test_longer_replica_differs():
    longer = REPLICA_TEXT.replace("L=1 ", "L=1.2 ")
    assert replica_size(longer) != schematic_size(M5_LINE, "M5")


def test_missing_device_is_refused():
    with pytest.raises(ValueError):
        schematic_size(M5_LINE, "M15")


def test_missing_replica_is_refused():
    with pytest.raises(ValueError):
        replica_size("* no replica here\n")


def test_garbled_size_is_refused():
    with pytest.raises(ValueError):
        replica_size(REPLICA_TEXT.replace("nf=13", "nf=thirteen"))
