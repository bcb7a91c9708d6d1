"""Command line of a figure table: NAME [FILE ...], files in $SIGNOFF_DIR by default."""

import os
import sys

from .wrdata import MeasureError


def run(program, figures, arguments):
    if not arguments or arguments[0] not in figures:
        print(f"usage: python3 -m {program} {{{'|'.join(figures)}}} [FILE ...]", file=sys.stderr)
        return 2
    function, defaults = figures[arguments[0]]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = arguments[1:] or [os.path.join(folder, name) for name in defaults]
    if len(paths) != len(defaults):
        print(f"{program} {arguments[0]}: {len(defaults)} file(s) expected, {len(paths)} given", file=sys.stderr)
        return 2
    try:
        values = function(*paths)
    except MeasureError as error:
        print(f"{program} {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
