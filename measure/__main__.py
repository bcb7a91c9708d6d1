"""Command line: python3 -m measure FIGURE [FILE ...], files in $SIGNOFF_DIR by default."""

import sys

from . import cli, core_rc, runs

FIGURES = {
    "main": (runs.main, ["main.txt"]),
    "settle": (runs.settle, ["step.txt"]),
    "enable": (runs.enable, ["enable.txt"]),
    "iip3": (runs.iip3, ["iip3.txt"]),
    "power": (runs.power, ["power.txt"]),
    "sparam": (runs.sparam, ["sparam.txt"]),
    "mismatch": (runs.mismatch, ["mismatch.txt"]),
    "loop": (runs.loop, ["loop_v.txt", "loop_i.txt"]),
    "core_rc": (core_rc.figures, ["core_rc.txt"]),
}


def run(arguments):
    return cli.run("measure", FIGURES, arguments)


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
