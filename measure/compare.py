"""Figures of signoff sim runs against their reruns with one change (benches/variant.sh)."""

import math
import pathlib
import sys

from .wrdata import MeasureError


def read_figures(path):
    """The 'name = value' lines a figure script printed, as {name: value}."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a figure: {line!r}") from None
        if not equals or not math.isfinite(figures[name.strip()]):
            raise MeasureError(f"{path}:{number}: not a figure: {line!r}")
    if not figures:
        raise MeasureError(f"{path} holds no figures")
    return figures


def changes(base, variant):
    """(name, base, variant, change) for every figure, in the base's order; a figure missing from either fails."""
    if set(base) != set(variant):
        raise MeasureError(f"the runs print different figures: {sorted(set(base) ^ set(variant))}")
    return [(name, base[name], variant[name], variant[name] - base[name]) for name in base]


def table(records, kind):
    """A markdown table of every run under records/spec/BENCH/CORNER against its rerun CORNER.KIND."""
    runs = sorted(path for path in pathlib.Path(records, "spec").glob("*/*") if path.is_dir() and "." not in path.name)
    if not runs:
        raise MeasureError(f"no runs under {records}/spec")
    rows = ["| testbench | corner | figure | as run | " + kind + " | change |", "|---|---|---|---|---|---|"]
    for run in runs:
        rerun = run.with_name(f"{run.name}.{kind}")
        if not rerun.is_dir():
            continue
        for name, first, second, change in changes(read_figures(run / "post.log"), read_figures(rerun / "post.log")):
            rows.append(f"| {run.parent.name} | {run.name} | {name} | {first:.4f} | {second:.4f} | {change:+.4f} |")
    if len(rows) == 2:
        raise MeasureError(f"no rerun '{kind}' under {records}/spec")
    return "\n".join(rows)


if __name__ == "__main__":
    try:
        print(table(sys.argv[1], sys.argv[2]))
    except (MeasureError, IndexError) as error:
        print(f"measure.compare: {error}", file=sys.stderr)
        sys.exit(1)
