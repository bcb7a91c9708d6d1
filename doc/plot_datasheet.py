#!/usr/bin/env python3

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import datasheet, rf, runs  # noqa: E402
from measure.wrdata import MeasureError, read_blocks, vector  # noqa: E402

OUT = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE = (7.2, 3.6)  # 720 x 360 px at 100 dpi
DPI = 100


# RUN FILES

def find(folders, bench, name):
    """{corner: [path, ...]} of every copy of file name left by bench, samples in order.

    signoff leaves a bench's files in spec/BENCH/CORNER/, and a mismatch
    sample's in spec/BENCH/CORNER_sample_N/. Only the run folder's own spec/
    is read, because a whole run also keeps its planted faults' runs below it.
    """
    found = {}
    for folder in folders:
        for path in Path(folder).glob(f"spec/{bench}/*/{name}"):
            corner, _, sample = path.parent.name.partition("_sample_")
            found.setdefault(corner, []).append((int(sample) if sample else 0, path))
    return {corner: [path for _, path in sorted(paths)] for corner, paths in found.items()}


def one(folders, bench, name, corner="tt"):
    found = find(folders, bench, name).get(corner, [])
    if len(found) != 1:
        raise MeasureError(f"{len(found)} files {name} of {bench} at {corner} under {', '.join(map(str, folders))}, one expected")
    return found[0]


def save(figure, name):
    path = OUT / f"datasheet_{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path.relative_to(OUT.parent)}")


def axes(rows=1, columns=1, height=None):
    figure, grid = plt.subplots(rows, columns, figsize=(SIZE[0], height or SIZE[1]), squeeze=False)
    for axis in grid.flat:
        axis.grid(True, color="0.85", linewidth=0.6)
    return figure, grid


# ATTENUATION LAW

def plot_law(folders):
    corners = find(folders, "sparam", "sparam.txt")
    missing = [corner for corner in CORNERS if len(corners.get(corner, [])) != 1]
    if missing:
        raise MeasureError(f"no single sparam.txt at {', '.join(missing)}")
    curves = {}
    for corner in CORNERS:
        sweeps = {runs.setting(block): block for block in read_blocks(corners[corner][0])}
        levels = sorted(sweeps)
        curves[corner] = (np.array(levels), np.array([runs.attenuation_at(sweeps[level]) for level in levels]))
    levels = curves["tt"][0]
    stack = np.array([np.interp(levels, *curves[corner]) for corner in CORNERS])
    figure, grid = axes(1, 2)
    left, right = grid[0]
    fine = np.linspace(0.1, 1.0, 181)
    left.plot(fine, rf.law_db(fine), color="k", linewidth=1, label="law")
    left.fill_between(levels, stack.min(axis=0), stack.max(axis=0), color="tab:blue", alpha=0.25, label="5 corners")
    left.plot(levels, curves["tt"][1], "o", color="tab:blue", markersize=3, label="tt")
    left.set_xlabel("Vc (V)")
    left.set_ylabel("attenuation at 1 GHz (dB)")
    left.legend(loc="upper left", fontsize=8)
    for corner in CORNERS:
        right.plot(curves[corner][0], curves[corner][1] - rf.law_db(curves[corner][0]), ".-", markersize=3,
                   linewidth=0.8, label=corner)
    right.axhspan(-1, 1, color="0.93", zorder=0)
    right.set_xlabel("Vc (V)")
    right.set_ylabel("distance from law (dB)")
    right.legend(fontsize=7, ncol=2)
    save(figure, "law")


# S-PARAMETERS

def plot_sparam(folders):
    sweeps = {runs.setting(block): block for block in read_blocks(one(folders, "sparam", "sparam.txt"))}
    figure, grid = axes(1, 2)
    left, right = grid[0]
    for level in (0.1, 0.55, 1.0):
        if level not in sweeps:
            raise MeasureError(f"no sparam sweep at Vc = {level} V")
        block = sweeps[level]
        frequency = np.real(vector(block, "frequency")) / 1e9
        left.plot(frequency, datasheet.s21_db(block), label=f"Vc = {level:g} V")
        right.plot(frequency, datasheet.s11_db(block), label=f"Vc = {level:g} V")
    left.set_ylabel("S21 (dB)")
    right.set_ylabel("S11 (dB)")
    right.axhline(-10, color="k", linewidth=0.8, linestyle="--")
    right.axvline(2, color="0.5", linewidth=0.8, linestyle=":")
    for axis in (left, right):
        axis.set_xlabel("frequency (GHz)")
        axis.legend(fontsize=8)
    save(figure, "sparam")


# LINEARITY

def plot_iip3(folders):
    points = []
    for bench, level in (("iip3_min", 0.1), ("iip3_mid", 0.55), ("iip3_max", 1.0)):
        points.append((level, runs.iip3(one(folders, bench, "iip3.txt"))["iip3_dbm"]))
    level, iip3 = np.array(points).T
    figure, grid = axes(height=3.2)
    axis = grid[0, 0]
    axis.plot(level, iip3, "o-", label="tt")
    axis.plot([0.1, 0.55, 1.0], [5, 5, 0], "k_", markersize=16, markeredgewidth=1.5, label="specification")
    axis.axhline(10, color="0.5", linewidth=0.8, linestyle="--", label="stretch")
    axis.set_xlabel("Vc (V)")
    axis.set_ylabel("two-tone IIP3 (dBm)")
    axis.legend(fontsize=8)
    save(figure, "iip3")


# STEPS AND ENABLE

def plot_steps(folders):
    figure, grid = axes(1, 2)
    for axis, bench in zip(grid[0], ("step_up", "step_down")):
        block = read_blocks(one(folders, bench, "step.txt"))[0]
        time = vector(block, "time")
        centres, att = runs.envelope(time, vector(block, "v(rf_out)"), vector(block, "v(src)"))
        axis.plot(centres * 1e6, att)
        final = np.mean(att[-5:])
        axis.axhspan(final - 0.2, final + 0.2, color="0.9", zorder=0)
        axis.set_xlabel("time (us)")
        axis.set_ylabel("attenuation at 1 GHz (dB)")
        axis.set_title(bench.replace("_", " "), fontsize=9)
    save(figure, "step")


def plot_enable(folders):
    found = find(folders, "enable", "enable.txt").get("tt", [])
    if not found:
        print("skipped datasheet_enable.png: no enable.txt of the enable bench at tt in the run")
        return
    if len(found) != 1:
        raise MeasureError(f"{len(found)} enable.txt files at tt, one expected")
    figure, grid = axes(2, 1, height=4.8)
    top, bottom = grid[:, 0]
    for number, block in enumerate(read_blocks(found[0]), 1):
        time = vector(block, "time")
        centres, att = runs.envelope(time, vector(block, "v(rf_out)"), vector(block, "v(src)"))
        level = float(np.mean(vector(block, "v(vc_dac)")))
        line, = top.plot(centres * 1e6, att, linewidth=1, label=f"event {number}, Vc = {level:g} V")
        bottom.plot(time * 1e6, vector(block, "v(en)"), color=line.get_color(), linewidth=1)
        bottom.plot(time * 1e6, vector(block, "v(vdd)"), color=line.get_color(), linewidth=0.8, linestyle=":")
    top.set_ylim(0, 40)
    top.set_ylabel("attenuation at 1 GHz (dB)")
    top.legend(fontsize=7)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("en (solid), vdd (dotted) (V)")
    save(figure, "enable")


# MISMATCH

def plot_mismatch(folders):
    samples = find(folders, "mismatch", "mismatch.txt").get("tt", [])
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} mismatch samples at tt, more expected")
    values = {0.55: [], 0.1: []}
    for path in samples:
        sweeps = {runs.setting(block): block for block in read_blocks(path)}
        for level in values:
            values[level].append(runs.attenuation_at(sweeps[level]))
    figure, grid = axes(1, 2)
    for axis, level in zip(grid[0], (0.55, 0.1)):
        data = np.array(values[level])
        axis.hist(data, bins=10, color="tab:blue", alpha=0.8)
        axis.axvline(rf.law_db(level), color="k", linewidth=0.8, label="law")
        if level == 0.1:
            axis.axvline(3.5, color="tab:red", linewidth=1.0, linestyle="--", label="3.5 dB row")
        axis.set_title(f"Vc = {level:g} V: sigma {np.std(data, ddof=1):.2f} dB, {len(data)} samples", fontsize=9)
        axis.set_xlabel("attenuation at 1 GHz (dB)")
        axis.set_ylabel("samples")
        axis.legend(fontsize=8)
    save(figure, "mismatch")


# POWER

def plot_power(folders):
    figures = datasheet.power(one(folders, "ds_power", "dspower.txt"))
    points = sorted((int(name[len("power_vc"):-len("_mw")]) / 100, value)
                    for name, value in figures.items() if name.startswith("power_vc"))
    level, power = np.array(points).T
    figure, grid = axes(height=3.2)
    axis = grid[0, 0]
    axis.plot(level, power, "o-", label="enabled, tt")
    axis.axhline(1.0, color="k", linewidth=0.8, linestyle="--", label="1.0 mW row")
    axis.set_xlabel("Vc (V)")
    axis.set_ylabel("supply power (mW)")
    axis.legend(fontsize=8)
    save(figure, "power")


PLOTS = [plot_law, plot_sparam, plot_iip3, plot_steps, plot_enable, plot_mismatch, plot_power]


def main(arguments):
    if not arguments:
        print("usage: python3 doc/plot_datasheet.py RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    folders = [Path(argument) for argument in arguments]
    absent = [str(folder) for folder in folders if not folder.is_dir()]
    if absent:
        print(f"plot_datasheet: no folder {', '.join(absent)}", file=sys.stderr)
        return 1
    try:
        for plot in PLOTS:
            plot(folders)
    except MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
