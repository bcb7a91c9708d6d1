"""Convergence of the tone readings in the integration settings."""

import json
import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import rf, runs, tone
from .wrdata import MeasureError, read_blocks, vector

RF_FREQUENCY = 1e9
WINDOW = 20e-9
EARLY = (60e-9, 100e-9)  # after the tone starts, as the step testbenches read
BENCH_SOURCES = ("vvdd", "ven", "vvc", "vsrc")
CORE = "xdut.xloops.xcore."
NODES = {
    "g_br": "xdut.xloops.g_br",
    "g_sh": "xdut.xloops.g_sh",
    "g_lin": "xdut.g_lin",
    "tap_a": CORE + "tapa",
    "tap_b": CORE + "tapb",
    "gate_a": CORE + "a_19685_19716#",
    "gate_b": CORE + "a_20085_20316#",
    "gate_sh": CORE + "a_19685_n2910#",
    "mid": CORE + "mid",
    "rf_in": "rf_in",
}


# DECK

def header(run_deck):
    """The corner's models, cells and circuit from a run.sp, without the bench's sources and control."""
    kept, inside, found = [], False, set()
    for line in run_deck.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".control":
            inside = True
        elif first == ".endc":
            inside = False
        elif inside or first == ".end":
            continue
        elif first in BENCH_SOURCES:
            found.add(first)
        else:
            kept.append(line)
    missing = set(BENCH_SOURCES) - found
    if missing or inside or not any(line.lower().startswith("xdut ") for line in kept):
        raise MeasureError(f"run deck without the whole circuit or its sources ({', '.join(sorted(missing)) or 'control'})")
    return "\n".join(kept) + "\n"


def deck(circuit, vc, power_dbm, tone_start, stop, options, tran, nodes=(), vc_from=None, output="tone.txt"):
    """A whole-circuit run from its operating point, the tone switched on at tone_start.

    With vc_from, the control starts there and steps to vc 10 ns into the run.
    """
    amplitude = float(rf.dbm_to_emf(power_dbm))
    control = f"dc {vc}" if vc_from is None else f"pwl(0 {vc_from} 10n {vc_from} 11n {vc})"
    vectors = " ".join(["v(vc_dac)", "v(src)", "v(rf_out)"] + [f"v({NODES[name]})" for name in nodes])
    lines = [
        circuit.rstrip(),
        "vvdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vvc vc_dac 0 {control}",
        f"vsrc src 0 dc 0 sin(0 {amplitude:.6g} 1g {tone_start:.6g})",
        f".options {options}" if options else "",
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran {tran.replace('STOP', f'{stop:.6g}')}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# READINGS

def uniform(time, signal, step):
    """Linear interpolation onto a uniform grid, as ngspice's linearize does."""
    grid = np.arange(time[0], time[-1] + step / 2, step)
    return grid, np.interp(grid, time, signal)


def attenuation(time, out, source, start, stop):
    """Tone attenuation over [start, stop), read as the project's runs read it."""
    out_amplitude = tone.amplitude(time, out, RF_FREQUENCY, start, stop)
    source_amplitude = tone.amplitude(time, source, RF_FREQUENCY, start, stop)
    if out_amplitude <= 0.0 or source_amplitude <= 0.0:
        raise MeasureError(f"no 1 GHz tone from {start:.4g} to {stop:.4g} s")
    return float(rf.attenuation_db(out_amplitude, source_amplitude))


def tone_start(time, source, threshold=1e-3):
    """Time at which the source leaves zero."""
    moving = np.flatnonzero(np.abs(source) > threshold)
    if len(moving) == 0 or moving[0] == 0:
        raise MeasureError("the source carries no tone that starts inside the run")
    return float(time[moving[0] - 1])


def readings(path, resample=20e-12):
    """Steady attenuation over the last window, and early ones 60 to 80 and 80 to 100 ns after the tone starts."""
    block = runs.single(path)
    time, out, source = vector(block, "time"), vector(block, "v(rf_out)"), vector(block, "v(src)")
    if resample:
        _, out = uniform(time, out, resample)
        time, source = uniform(time, source, resample)
    start = tone_start(time, source)
    if time[-1] < start + EARLY[1] + 2 * WINDOW:
        raise MeasureError("the run ends too soon after the tone starts")
    figures = {"steady_db": attenuation(time, out, source, time[-1] - WINDOW, time[-1])}
    for name, edge in (("early_70_db", EARLY[0]), ("early_90_db", EARLY[1] - WINDOW)):
        figures[name] = attenuation(time, out, source, start + edge, start + edge + WINDOW)
    return figures


def node_phasors(path, start, stop, names=None, resample=20e-12):
    """Mean and 1 GHz phasor of every saved node over [start, stop): {name: (mean, complex)}."""
    block = read_blocks(path)[0]
    time = vector(block, "time")
    grid = np.arange(time[0], time[-1] + resample / 2, resample)
    inside = (grid >= start - 1e-15) & (grid < stop - 1e-15)
    result = {}
    for name in names or NODES:
        signal = np.interp(grid, time, np.real(vector(block, f"v({NODES[name]})")))
        mean = float(np.mean(signal[inside]))
        result[name] = (mean, complex(tone.phasors(grid, signal, [RF_FREQUENCY], start, stop)[0]))
    return result


# RUNNING

def corner_circuit(source_root, corner):
    run_deck = Path(source_root) / corner / "run.sp"
    try:
        return header(run_deck.read_text()), run_deck.parent / "cells.spice"
    except OSError as error:
        raise MeasureError(f"cannot read {run_deck}: {error}") from None


def simulate(folder):
    """One ngspice run in its folder: (exit status, CPU seconds)."""
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def prepare(out, name, corner, text, cells):
    """A run folder with its deck, unless the case has already run."""
    folder = Path(out) / name
    if (folder / "cpu.json").exists():
        return folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(INIT)
    (folder / "cells.spice").write_bytes(Path(cells).read_bytes())
    (folder / "case.json").write_text(json.dumps({"corner": corner}))
    return folder


def run_all(folders, jobs=3, output="tone.txt"):
    """Runs every folder that has no result yet; writes cpu.json beside each."""
    def one(folder):
        if (folder / "cpu.json").exists():
            return
        began = clock.time()
        status, cpu = simulate(folder)
        if status == 0 and not (folder / output).exists():
            status = 1
        (folder / "cpu.json").write_text(json.dumps({"status": status, "cpu_s": cpu, "wall_s": clock.time() - began}))
        print(f"{folder.name}: exit {status}, {cpu:.0f} s CPU", flush=True)

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(one, folders))


# STUDY
# Every case starts from the operating point with the supply up and en high,
# and the tone starts 10 ns into the run.
CORNERS = ("tt", "ss_cold", "ss_hot")
CONTROLS = (0.1, 0.91, 1.0)
LEVELS = (-15.0, -35.0)
TONE_START = 10e-9
STOP = 0.61e-6
SETTINGS = {
    "fixed20": ("", "20p STOP 0 20p"),
    "fixed5": ("", "5p STOP 0 5p"),
    "fixed20_r4": ("reltol=1e-4", "20p STOP 0 20p"),
    "fixed20_r5": ("reltol=1e-5", "20p STOP 0 20p"),
    "fixed20_r6": ("reltol=1e-6", "20p STOP 0 20p"),
    "lte_r5": ("reltol=1e-5", "20p STOP 0 1n"),
    "lte_r6": ("reltol=1e-6 vntol=1e-7 abstol=1e-13 chgtol=1e-15", "20p STOP 0 1n"),
    "lte_r7": ("reltol=1e-7 vntol=1e-8 abstol=1e-14 chgtol=1e-16", "20p STOP 0 1n"),
}
MATRIX = ("lte_r5", "lte_r6")
CHECKS = (("tt", 0.91, -15.0), ("tt", 0.1, -35.0))  # also at a hundredth of the tolerance

# A control step in a quiet stretch, then the tone: the maximum step must
# keep the loops' settling as accurate as a ten times shorter one.
QUIET_FROM, QUIET_TO = 0.1, 0.91
QUIET_TONE = 1.0e-6
QUIET_STEPS = ("20n", "2n", "0.2n")


def case_name(corner, control, level, setting):
    return f"{corner}_vc{round(control * 100):03d}_{-round(level)}dbm_{setting}"


def study(sources, out, settings, corners=CORNERS, controls=CONTROLS, levels=LEVELS, nodes=(), jobs=3):
    folders = []
    for corner in corners:
        circuit, cells = corner_circuit(sources, corner)
        for control in controls:
            for level in levels:
                for setting in settings:
                    options, tran = SETTINGS[setting]
                    text = deck(circuit, control, level, TONE_START, STOP, options, tran, nodes)
                    folders.append(prepare(out, case_name(corner, control, level, setting), corner, text, cells))
    run_all(folders, jobs)
    return folders


def quiet_study(sources, out, options="reltol=1e-5", steps=QUIET_STEPS, jobs=3):
    circuit, cells = corner_circuit(sources, "tt")
    folders = []
    for step in steps:
        text = deck(circuit, QUIET_TO, -15.0, QUIET_TONE, QUIET_TONE + 0.15e-6, options, f"20p STOP 0 {step}",
                    vc_from=QUIET_FROM)
        folders.append(prepare(out, f"quiet_tmax{step}", "tt", text, cells))
    run_all(folders, jobs)
    return folders


# TWO-TONE BENCHES
IIP3_BENCHES = ("iip3_min", "iip3_mid", "iip3_max")
IIP3_SETTINGS = {
    "tenth": ("reltol=1e-7 abstol=1e-16 vntol=1e-10", "10p 300n 0 10p"),
    "hundredth": ("reltol=1e-8 abstol=1e-17 vntol=1e-11", "10p 300n 0 10p"),
    "tenth_half": ("reltol=1e-7 abstol=1e-16 vntol=1e-10", "5p 300n 0 5p"),
}


def retune(run_deck, options, tran):
    """A bench's run.sp with its .options and tran lines replaced."""
    lines, found = [], 0
    for line in run_deck.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".options" and "reltol" in line.lower():
            line, found = f".options {options}", found + 1
        elif first == "tran":
            line, found = f"tran {tran}", found + 1
        lines.append(line)
    if found != 2:
        raise MeasureError("the deck has not exactly one .options line with reltol and one tran line")
    return "\n".join(lines) + "\n"


def iip3_study(sources, out, corners=("tt", "ss_hot"), jobs=3):
    folders = []
    for name, (options, tran) in IIP3_SETTINGS.items():
        for bench in IIP3_BENCHES:
            for corner in corners:
                run_deck = Path(sources) / bench / corner / "run.sp"
                text = retune(run_deck.read_text(), options, tran)
                folders.append(prepare(out, f"{bench}_{corner}_{name}", corner, text, run_deck.parent / "cells.spice"))
    run_all(folders, jobs, output="iip3.txt")
    return folders


# TABLE
FIGURES = ("steady_db", "early_70_db", "early_90_db")


def result(folder, resample=20e-12):
    """Readings, raw point count and CPU time of one finished case, or None."""
    folder = Path(folder)
    if not (folder / "cpu.json").exists():
        return None
    cpu = json.loads((folder / "cpu.json").read_text())
    if cpu["status"] != 0:
        raise MeasureError(f"{folder.name} failed (exit {cpu['status']})")
    figures = readings(folder / "tone.txt", resample)
    figures["points"] = len(read_blocks(folder / "tone.txt")[0]["time"])
    figures["cpu_s"] = cpu["cpu_s"]
    return figures


def table(out, settings=("fixed20", "lte_r5", "lte_r6", "lte_r7"), corners=CORNERS, controls=CONTROLS, levels=LEVELS):
    """Markdown rows: the readings of every setting, and each one's change against the next tenth."""
    rows = ["| corner | Vc (V) | tone (dBm) | reading | " + " | ".join(settings) + " | change r5 to r6 | change r6 to r7 |",
            "|---" * (6 + len(settings)) + "|"]
    worst = 0.0
    for corner in corners:
        for control in controls:
            for level in levels:
                found = {setting: result(Path(out) / case_name(corner, control, level, setting)) for setting in settings}
                for figure in FIGURES:
                    values = {s: (r[figure] if r else None) for s, r in found.items()}
                    cells = [f"{values[s]:.4f}" if values[s] is not None else "" for s in settings]
                    changes = []
                    for coarse, fine in (("lte_r5", "lte_r6"), ("lte_r6", "lte_r7")):
                        if values.get(coarse) is not None and values.get(fine) is not None:
                            changes.append(f"{values[coarse] - values[fine]:+.4f}")
                        else:
                            changes.append("")
                    if changes[0]:
                        worst = max(worst, abs(float(changes[0])))
                    rows.append(f"| {corner} | {control:.2f} | {level:.0f} | {figure[:-3]} | " + " | ".join(cells + changes) + " |")
    return "\n".join(rows), worst


CAUSE = ("fixed20", "fixed5", "fixed20_r4", "fixed20_r5", "fixed20_r6")
FEEDS = (("gate_a", "tap_a"), ("gate_b", "g_br"), ("gate_sh", "g_sh"))


def cause_table(out, corner="tt", control=0.91, level=-15.0, settings=CAUSE):
    """Mean and 1 GHz amplitude of the core's nodes over the last window, and the DC drop across each gate feed."""
    found = {}
    for setting in settings:
        path = Path(out) / case_name(corner, control, level, setting) / "tone.txt"
        if path.exists():
            end = read_blocks(path)[0]["time"][-1]
            found[setting] = node_phasors(path, end - WINDOW, end)
    rows = ["| node | " + " | ".join(f"{s} mean (mV) | {s} 1 GHz (mV)" for s in found) + " |",
            "|---" * (1 + 2 * len(found)) + "|"]
    for name in NODES:
        rows.append(f"| {name} | " + " | ".join(f"{found[s][name][0] * 1e3:.2f} | {abs(found[s][name][1]) * 1e3:.2f}" for s in found) + " |")
    for gate, feed in FEEDS:
        rows.append(f"| {gate} - {feed} | " + " | ".join(f"{(found[s][gate][0] - found[s][feed][0]) * 1e3:.3f} | " for s in found) + " |")
    return "\n".join(rows)


def quiet_table(out, steps=QUIET_STEPS):
    rows = ["| maximum step | 60 to 80 ns (dB) | 80 to 100 ns (dB) | points | CPU (s) |", "|---|---|---|---|---|"]
    for step in steps:
        found = result(Path(out) / f"quiet_tmax{step}")
        if found:
            rows.append(f"| {step} | {found['early_70_db']:.4f} | {found['early_90_db']:.4f} | {found['points']} | {found['cpu_s']:.0f} |")
    return "\n".join(rows)


def iip3_table(sources, out, corners=("tt", "ss_hot")):
    """IIP3 of each two-tone bench as signoff ran it, at a tenth and a hundredth of its tolerance, and at a tenth with half its step."""

    rows = ["| bench | corner | bench settings (dBm) | tenth (dBm) | hundredth (dBm) | tenth, half step (dBm) | CPU tenth / hundredth / half step (s) |",
            "|---|---|---|---|---|---|---|"]
    for bench in IIP3_BENCHES:
        for corner in corners:
            values, cpus = [], []
            folder = Path(sources) / bench / corner
            for path in [folder] + [Path(out) / f"{bench}_{corner}_{name}" for name in IIP3_SETTINGS]:
                if (path / "iip3.txt").exists():
                    values.append(f"{runs.iip3(path / 'iip3.txt')['iip3_dbm']:.3f}")
                else:
                    values.append("")
                cpu = path / "cpu.json"
                if path != folder:
                    cpus.append(f"{json.loads(cpu.read_text())['cpu_s']:.0f}" if cpu.exists() else "")
            rows.append(f"| {bench} | {corner} | " + " | ".join(values) + f" | {' / '.join(cpus)} |")
    return "\n".join(rows)


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in ("tone", "cause", "iip3", "quiet", "table"):
        print("usage: python3 -m measure.converge {tone|cause|quiet|iip3|table} SOURCES OUT", file=sys.stderr)
        return 2
    command, sources, out = arguments
    try:
        if command == "tone":
            study(sources, out, MATRIX)
            study(sources, out, ("fixed20",), levels=(-15.0,))
            for corner, control, level in CHECKS:
                study(sources, out, ("lte_r7",), corners=(corner,), controls=(control,), levels=(level,))
        elif command == "cause":
            study(sources, out, CAUSE, controls=(0.91,), levels=(-15.0,), corners=("tt",), nodes=tuple(NODES))
            study(sources, out, ("fixed20",), controls=(0.91,), levels=(-35.0,), corners=("tt",), nodes=tuple(NODES))
        elif command == "quiet":
            quiet_study(sources, out)
        elif command == "iip3":
            iip3_study(sources, out)
        else:
            text, worst = table(out)
            print(text)
            print(f"\nworst change from reltol 1e-5 to a tenth of the tolerance: {worst:.4f} dB\n")
            print(cause_table(out))
            print()
            print(cause_table(out, level=-35.0, settings=("fixed20",)))
            print()
            print(quiet_table(out))
            print()
            print(iip3_table(sources, out))
    except MeasureError as error:
        print(f"measure.converge {command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
