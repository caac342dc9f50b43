# -----------------------------------------------------------------------------
# spice_text.py   Logical lines and X-line fields of SPICE netlists
# -----------------------------------------------------------------------------

from typing import List, Tuple

from check_command import CheckError

# ---- Lines ------------------------------------------------------------------

def logical_lines(text: str) -> List[Tuple[int, str]]:
    """Lines with their '+' continuations joined, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not joined:
                raise CheckError(f"line {number} continues nothing")
            first, before = joined[-1]
            joined[-1] = (first, before + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


# ---- Fields of an X line ----------------------------------------------------

def device_nets(fields: List[str]) -> List[str]:
    """Nets of an X line: the fields between its name and its model."""
    positional = [f for f in fields if "=" not in f]
    return positional[1:-1]


def model_of(fields: List[str]) -> str:
    """Model or subcircuit of an X line: its last field that is no parameter."""
    return [f for f in fields if "=" not in f][-1]
