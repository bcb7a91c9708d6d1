"""Command line: python3 -m measure FIGURE [FILE ...], files in $SIGNOFF_DIR by default."""

import os
import sys

from . import runs
from .wrdata import MeasureError

FIGURES = {
    "main": (runs.main, ["main.txt"]),
    "settle": (runs.settle, ["step.txt"]),
    "iip3": (runs.iip3, ["iip3.txt"]),
    "power": (runs.power, ["power.txt"]),
    "sparam": (runs.sparam, ["sparam.txt"]),
    "mismatch": (runs.mismatch, ["mismatch.txt"]),
    "loop": (runs.loop, ["loop_v.txt", "loop_i.txt"]),
}


def run(arguments):
    if not arguments or arguments[0] not in FIGURES:
        print(f"usage: python3 -m measure {{{'|'.join(FIGURES)}}} [FILE ...]", file=sys.stderr)
        return 2
    function, defaults = FIGURES[arguments[0]]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = arguments[1:] or [os.path.join(folder, name) for name in defaults]
    try:
        figures = function(*paths)
    except MeasureError as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
