# -----------------------------------------------------------------------------
# check_command.py   Verdict, exit codes and command line of checks
# -----------------------------------------------------------------------------

import argparse
import sys
from typing import Callable, List, NamedTuple, Sequence

# ---- Exit codes -------------------------------------------------------------

EXIT_PASS  = 0
EXIT_FAIL  = 1
EXIT_ERROR = 2


class CheckError(Exception):
    """A check that could not reach a verdict."""


class Verdict(NamedTuple):
    passed: bool
    lines:  List[str]


# ---- Command line -----------------------------------------------------------

def run(name: str, parser: argparse.ArgumentParser, argv: Sequence[str],
        check: Callable[[argparse.Namespace], Verdict]) -> int:
    """Parse the arguments, run the check, print its verdict, return the code."""
    # argparse exits on a usage error or on --help; both become return codes.
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as exit:
        return EXIT_PASS if exit.code == 0 else EXIT_ERROR
    try:
        verdict = check(arguments)
    except CheckError as error:
        print(f"{name} error: {error}", file=sys.stderr)
        return EXIT_ERROR
    print("\n".join(verdict.lines))
    return EXIT_PASS if verdict.passed else EXIT_FAIL
