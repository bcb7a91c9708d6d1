"""Fit of the sesvat real-number model to block runs, its check against the transistors, and its sweep."""

import os
import subprocess
import sys

import numpy as np

from . import rf, runs
from .wrdata import MeasureError, read_blocks, vector

Z0 = rf.Z0
REP_RATIO = 2.0        # the linearity replica is half the bridge
ARM_CURRENT = 1e-3     # forced through both arms in the arm run
REGULATION = 0.1       # the loop holds the replica drop within this share of d_ref
LOW_FREQUENCY = 10e6
HIGH_BAND = (1.5e9, 3.0e9)
CHECK_FREQUENCY = 1e9
CAP_GUESS_FF = (50.0, 30.0, 100.0)

# Names of the model's parameters, in the order of the parameter file.
PARAMETERS = ["R_ARM", "DIV_RATIO", "LOOP_OFFSET", "REP_FLOOR", "REP_CEILING", "REP_RATIO",
              "I_REP", "R1_OFFSET", "MATCH", "R1_SERIES", "R2_SERIES", "C_PORT", "C_BRIDGE", "C_MID"]

# NODES OF THE WHOLE CIRCUIT
VC = "v(vc)"
D_REF = "v(xdut.xloops.d_ref)"
REP = "v(xdut.xloops.rep_s)"


# MODEL EQUATIONS
# A plain nodal solution of the bridged-T between two 50 ohm ports, written
# apart from the SystemVerilog model's even and odd modes so that each checks
# the other.

def bridge_ohms(params, control):
    drop = params["DIV_RATIO"] * np.asarray(control, dtype=float) + params["LOOP_OFFSET"]
    drop = np.clip(drop, params["REP_FLOOR"], params["REP_CEILING"])
    return drop / (params["REP_RATIO"] * params["I_REP"]) + params["R1_OFFSET"]


def shunt_ohms(params, bridge):
    return params["MATCH"] * params["R_ARM"] ** 2 / (bridge - params["R1_SERIES"]) + params["R2_SERIES"]


def network(r_arm, r1, r2, c_port, c_bridge, c_mid, frequency):
    """S11 and S21 of the bridged-T with its parasitics, for each frequency."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s11, s21 = np.empty(frequency.shape, complex), np.empty(frequency.shape, complex)
    for k, f in enumerate(frequency):
        jw = 2j * np.pi * f
        ga, y1, y2, yp = 1.0 / r_arm, 1.0 / r1 + jw * c_bridge, 1.0 / r2 + jw * c_mid, jw * c_port
        # nodes: in, out, mid; a 2 V source behind Z0 drives the input
        admittance = np.array([[1 / Z0 + yp + ga + y1, -y1, -ga],
                               [-y1, 1 / Z0 + yp + ga + y1, -ga],
                               [-ga, -ga, 2 * ga + y2]])
        v_in, v_out, _ = np.linalg.solve(admittance, np.array([2.0 / Z0, 0.0, 0.0]))
        s11[k], s21[k] = v_in - 1.0, v_out
    return s11, s21


def sparams(params, control, frequency):
    r1 = bridge_ohms(params, control)
    return network(params["R_ARM"], r1, shunt_ohms(params, r1),
                   params["C_PORT"], params["C_BRIDGE"], params["C_MID"], frequency)


# RUN FILES

def _scalar(block, name):
    return float(np.real(vector(block, name))[0])


def read_dc(path):
    """Control setting, control pin, d_ref and replica drop at each DC point, by rising setting."""
    points = sorted((_scalar(b, "vc_set"), _scalar(b, VC), _scalar(b, D_REF), _scalar(b, REP))
                    for b in read_blocks(path))
    if len(points) < 3:
        raise MeasureError(f"{path}: {len(points)} DC points, at least 3 needed")
    table = np.array(points).T
    if np.any(np.diff(table[0]) <= 0):
        raise MeasureError(f"{path}: two DC points at one control setting")
    return table


def pin_voltage(dc, level):
    """The control pin's voltage at a control setting of the DC run."""
    index = int(np.argmin(np.abs(dc[0] - level)))
    if abs(dc[0][index] - level) > 1e-6:
        raise MeasureError(f"no DC point at Vc = {level:g} V")
    return round(float(dc[1][index]), 6)


def read_arms(path):
    """One arm's resistance from the arm run: both arms in series carry ARM_CURRENT."""
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise MeasureError(f"{path} holds {len(blocks)} runs, one expected")
    r_arm = _scalar(blocks[0], "v(rf_in)") / (2.0 * ARM_CURRENT)
    if not 10.0 < r_arm < 200.0:
        raise MeasureError(f"{path}: an arm of {r_arm:.4g} ohm is no 50 ohm unit")
    return r_arm


def read_sweeps(path):
    """{control setting: (frequency, S11, S21)} from an AC file of the sparam harness."""
    sweeps = {}
    for block in read_blocks(path):
        source = vector(block, "v(src)")
        sweeps[runs.setting(block)] = (np.real(vector(block, "frequency")),
                                              rf.s11(vector(block, "v(rf_in)"), source),
                                              rf.s21(vector(block, "v(rf_out)"), source))
    return sweeps


def read_params(path):
    params = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0] not in PARAMETERS:
            raise MeasureError(f"{path}:{number}: not a model parameter: {line!r}")
        params[words[0]] = float(words[2])
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return params


def write_params(path, params):
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} = {params[name]:.9g}\n")


def read_model(path):
    """{control: (frequency, attenuation, S11, flag)} from the sweep's 'point' lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    points = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "point":
            continue
        try:
            control, frequency, _, _, att, s11 = (float(word) for word in words[1:7])
            flag = int(words[7])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: garbled point {line!r}") from None
        if len(words) != 8 or not np.isfinite(att):
            raise MeasureError(f"{path}:{number}: garbled point {line!r}")
        points.append((control, frequency, att, s11, flag))
    if not points:
        raise MeasureError(f"{path} holds no model points")
    return points


# FIT

def _modes(s11, s21):
    """Even- and odd-mode admittances (siemens) of a symmetric two-port."""
    even, odd = s11 + s21, s11 - s21
    return (1 - even) / (1 + even) / Z0, (1 - odd) / (1 + odd) / Z0


def bridge_and_shunt(r_arm, s11, s21):
    """R1 and R2 from S11 and S21 at a frequency where the capacitances do not count."""
    even, odd = _modes(s11, s21)
    g = 1.0 / r_arm
    y1 = (odd - g) / 2.0
    y2 = 2.0 * g * even / (g - even)
    return 1.0 / np.real(y1), 1.0 / np.real(y2)


def fit_law(dc, r1_by_level):
    """Divider, loop offset, the loop's limits, I_REP and R1_OFFSET.

    dc is the table of read_dc; r1_by_level holds R1 at the control settings
    of the AC run, each of which must be a DC point too.
    """
    _, control, d_ref, drop = dc
    on = control > 0
    div_ratio = float(np.sum(d_ref[on] * control[on]) / np.sum(control[on] ** 2))
    held = on & (np.abs(drop - d_ref) <= REGULATION * np.abs(d_ref))
    if np.count_nonzero(held) < 3:
        raise MeasureError(f"the loop holds the replica drop at only {np.count_nonzero(held)} DC points")
    offset = float(np.mean(drop[held] - d_ref[held]))

    pairs = []
    for level, r1 in r1_by_level.items():
        pin = pin_voltage(dc, level)
        index = int(np.argmin(np.abs(control - pin)))
        if held[index]:
            pairs.append((drop[index], r1))
    if len(pairs) < 3:
        raise MeasureError(f"only {len(pairs)} AC settings inside the loop's range")
    drops, r1s = np.array(pairs).T
    slope, intercept = np.polyfit(drops, r1s, 1)
    if slope <= 0:
        raise MeasureError(f"R1 falls as the replica drop rises ({slope:.4g} ohm/V)")
    return {"DIV_RATIO": div_ratio, "LOOP_OFFSET": offset,
            "REP_FLOOR": float(np.min(drop)), "REP_CEILING": float(np.max(drop)),
            "REP_RATIO": REP_RATIO, "I_REP": float(1.0 / (REP_RATIO * slope)), "R1_OFFSET": float(intercept)}


def fit_match(r_arm, bridge, shunt, least_bridge):
    """MATCH, R1_SERIES and R2_SERIES from R1 and R2 over the control settings.

    R2 = MATCH R_ARM^2 / (R1 - R1_SERIES) + R2_SERIES is linear in MATCH and
    R2_SERIES for a given R1_SERIES, which is searched on a grid below the
    least R1 that the model can reach.
    """
    bridge, shunt = np.asarray(bridge, dtype=float), np.asarray(shunt, dtype=float)
    if least_bridge <= 0:
        raise MeasureError(f"the model's least R1 is {least_bridge:.4g} ohm")
    if bridge.size < 3 or np.any(bridge <= 0) or np.any(shunt <= 0):
        raise MeasureError("R1 and R2 must be positive at three settings or more")
    top = 0.8 * min(float(np.min(bridge)), least_bridge)
    best = None
    for series in np.linspace(-top, top, 801):
        basis = np.vstack([r_arm ** 2 / (bridge - series), np.ones_like(bridge)]).T
        (match, shunt_series), *_ = np.linalg.lstsq(basis / shunt[:, None], np.ones_like(shunt), rcond=None)
        error = float(np.sum((basis @ [match, shunt_series] / shunt - 1.0) ** 2))
        if best is None or error < best[0]:
            best = (error, match, float(series), shunt_series)
    _, match, series, shunt_series = best
    if match <= 0:
        raise MeasureError(f"a match factor of {match:.4g}")
    return {"MATCH": float(match), "R1_SERIES": series, "R2_SERIES": float(shunt_series)}


def fit_capacitances(r_arm, measured, iterations=30):
    """C_PORT, C_BRIDGE and C_MID by least squares on S11 and S21.

    measured: list of (R1, R2, frequency, S11, S21), R1 and R2 from the
    low-frequency run at the same control setting.
    """
    def residual(caps_ff):
        parts = []
        for r1, r2, frequency, s11, s21 in measured:
            model11, model21 = network(r_arm, r1, r2, *(np.asarray(caps_ff) * 1e-15), frequency)
            parts += [(model11 - s11).real, (model11 - s11).imag, (model21 - s21).real, (model21 - s21).imag]
        return np.concatenate(parts)

    caps = np.array(CAP_GUESS_FF)
    for _ in range(iterations):
        error = residual(caps)
        jacobian = np.empty((error.size, caps.size))
        for k in range(caps.size):
            nudge = np.zeros(caps.size)
            nudge[k] = 1e-3
            jacobian[:, k] = (residual(caps + nudge) - error) / 1e-3
        step = np.linalg.lstsq(jacobian, error, rcond=None)[0]
        caps = caps - step
        if np.max(np.abs(step)) < 1e-4:
            break
    else:
        raise MeasureError("the capacitance fit does not converge")
    return dict(zip(["C_PORT", "C_BRIDGE", "C_MID"], (float(c) * 1e-15 for c in caps)))


def fit(dc_path, arms_path, low_path, high_path):
    """Every model parameter from the DC, arm, low- and high-frequency runs."""
    r_arm = read_arms(arms_path)
    dc = read_dc(dc_path)
    low, high = read_sweeps(low_path), read_sweeps(high_path)
    if sorted(low) != sorted(high):
        raise MeasureError("the low- and high-frequency runs differ in control settings")

    bridge, shunt = {}, {}
    for level, (frequency, s11, s21) in low.items():
        index = int(np.argmin(np.abs(frequency - LOW_FREQUENCY)))
        if abs(frequency[index] - LOW_FREQUENCY) > 0.01 * LOW_FREQUENCY:
            raise MeasureError(f"no {LOW_FREQUENCY / 1e6:g} MHz point at Vc = {level:g} V")
        bridge[level], shunt[level] = bridge_and_shunt(r_arm, s11[index], s21[index])

    params = {"R_ARM": r_arm}
    params.update(fit_law(dc, bridge))
    levels = sorted(bridge)
    params.update(fit_match(r_arm, [bridge[level] for level in levels], [shunt[level] for level in levels],
                            float(bridge_ohms(params, 0.0))))

    measured = []
    for level, (frequency, s11, s21) in high.items():
        band = (frequency >= HIGH_BAND[0]) & (frequency <= HIGH_BAND[1])
        if np.any(np.abs(frequency[band] - CHECK_FREQUENCY) < 0.2 * CHECK_FREQUENCY):
            raise MeasureError("the high-frequency band reaches the checked frequency")
        if np.count_nonzero(band) < 2:
            raise MeasureError(f"fewer than two points from {HIGH_BAND[0] / 1e9:g} to {HIGH_BAND[1] / 1e9:g} GHz")
        measured.append((bridge[level], shunt[level], frequency[band], s11[band], s21[band]))
    params.update(fit_capacitances(r_arm, measured))
    return params


def figures(params):
    """The fitted parameters as printed figures, in readable units."""
    return {"r_arm_ohm": params["R_ARM"],
            "div_ratio": params["DIV_RATIO"],
            "loop_offset_mv": params["LOOP_OFFSET"] * 1e3,
            "rep_floor_mv": params["REP_FLOOR"] * 1e3,
            "rep_ceiling_mv": params["REP_CEILING"] * 1e3,
            "i_rep_ua": params["I_REP"] * 1e6,
            "r1_ohm_per_v": params["DIV_RATIO"] / (params["REP_RATIO"] * params["I_REP"]),
            "r1_offset_ohm": params["R1_OFFSET"],
            "match": params["MATCH"],
            "r1_series_ohm": params["R1_SERIES"],
            "r2_series_ohm": params["R2_SERIES"],
            "c_port_ff": params["C_PORT"] * 1e15,
            "c_bridge_ff": params["C_BRIDGE"] * 1e15,
            "c_mid_ff": params["C_MID"] * 1e15}


# CHECK AGAINST THE TRANSISTORS

def check_points(dc_path, check_path):
    """(control pin voltage, 1 GHz) for each control setting of the check run."""
    dc = read_dc(dc_path)
    return [(pin_voltage(dc, level), CHECK_FREQUENCY) for level in sorted(read_sweeps(check_path))]


def compare(model_path, check_path, dc_path):
    """Worst |model - transistors| attenuation at 1 GHz over the control sweep, by control setting."""
    model = {}
    for control, frequency, att, _, flag in read_model(model_path):
        if flag:
            raise MeasureError(f"the model flags Vc = {control:g} V, f = {frequency:g} Hz as out of range")
        if abs(frequency - CHECK_FREQUENCY) <= 1e-6 * CHECK_FREQUENCY:
            model[round(control, 6)] = att
    dc = read_dc(dc_path)
    ours, transistors = {}, {}
    for level, (frequency, _, s21) in read_sweeps(check_path).items():
        index = int(np.argmin(np.abs(frequency - CHECK_FREQUENCY)))
        if abs(frequency[index] - CHECK_FREQUENCY) > 1e-6 * CHECK_FREQUENCY:
            raise MeasureError(f"no 1 GHz point at Vc = {level:g} V")
        transistors[level] = -float(rf.db(s21[index]))
        pin = pin_voltage(dc, level)
        if pin in model:
            ours[level] = model[pin]
    return worst_error(ours, transistors)


def worst_error(model, transistors):
    """model and transistors: {control: attenuation}; every transistor setting needs a model point."""
    if not transistors:
        raise MeasureError("no transistor points")
    missing = [level for level in transistors if level not in model]
    if missing:
        raise MeasureError(f"no model point at Vc = {', '.join(f'{m:g}' for m in sorted(missing))} V")
    errors = {level: model[level] - transistors[level] for level in transistors}
    worst = max(errors, key=lambda level: abs(errors[level]))
    return {"att_err_db": abs(errors[worst]), "att_err_vc": worst,
            "att_model_db": model[worst], "att_transistors_db": transistors[worst]}


# SWEEP OVER THE MODEL'S RANGE

SWEEP_CONTROL = [round(0.05 * k, 2) for k in range(25)]                              # 0 to 1.2 V
SWEEP_FREQUENCY = [10e6, 20e6, 50e6] + [100e6 * k for k in range(1, 31)]            # to 3 GHz
TABLE_CONTROL = [round(0.1 * k, 1) for k in range(13)]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_model(params, points, folder):
    """The SystemVerilog model at each (control, frequency) point, through Icarus."""
    listing, binary = os.path.join(folder, "sweep_points.txt"), os.path.join(folder, "sweep.vvp")
    with open(listing, "w") as handle:
        handle.writelines(f"{control:.6f} {frequency:.6e}\n" for control, frequency in points)
    flags = [f"-Psesvat_sweep.{name}={params[name]:.9g}" for name in PARAMETERS]
    sources = [os.path.join(ROOT, "model", name) for name in ("sesvat.sv", "sesvat_sweep.sv")]
    try:
        built = subprocess.run(["iverilog", "-g2012", *flags, "-o", binary, *sources], capture_output=True, text=True)
        if built.returncode or built.stderr:
            raise MeasureError(f"iverilog: {built.stderr.strip()}")
        ran = subprocess.run(["vvp", "-n", binary, f"+points={listing}"], capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run Icarus: {error}") from None
    if ran.returncode:
        raise MeasureError(f"vvp: {ran.stdout.strip()} {ran.stderr.strip()}")
    output = os.path.join(folder, "sweep.txt")
    with open(output, "w") as handle:
        handle.write(ran.stdout)
    rows = read_model(output)
    if len(rows) != len(points):
        raise MeasureError(f"{len(rows)} model points for {len(points)} asked")
    return rows


def sweep_summary(rows):
    """Attenuation at 1 GHz by control, and the worst S11 in each band and control span."""
    att = {round(control, 6): value for control, frequency, value, _, _ in rows
           if abs(frequency - CHECK_FREQUENCY) < 1.0}

    def worst(top, low, high):
        inside = [(s11, control) for control, frequency, _, s11, _ in rows
                  if 50e6 * (1 - 1e-9) <= frequency <= top * (1 + 1e-9) and low - 1e-9 <= control <= high + 1e-9]
        if not inside:
            raise MeasureError(f"no model point to {top / 1e9:g} GHz from {low:g} to {high:g} V")
        return max(inside)

    return {"att_db": att, "s11_2g": worst(2e9, 0.1, 1.0), "s11_3g": worst(3e9, 0.1, 1.0),
            "s11_3g_all": worst(3e9, 0.0, 1.2)}


def sweep_markdown(corners, source="an unnamed tree"):
    """corners: [(name, summary or error text, bench figures)] as the recorded results."""
    lines = ["# Model sweep", "",
             "`make model-sweep` writes this file. For each locked corner it runs the `model`",
             "testbench through `signoff sim`, which fits the real-number model (`model/sesvat.sv`)",
             "to block runs of the extracted core and the schematic loops at that corner and compares",
             "it with the same circuit at 1 GHz from Vc = 0.1 to 1.0 V (`att_err_db`, the only",
             "figure here that involves the transistors). The model then runs in Icarus over",
             "Vc = 0 to 1.2 V in 0.05 V steps and 10 MHz to 3 GHz, and every other figure below",
             "comes from the model alone. Outside the loop's range the model holds the replica",
             "drop at the limit that the DC run found.", "",
             f"The runs below were made from {source}.", ""]
    failed = [(name, result) for name, result, _ in corners if isinstance(result, str)]
    good = [(name, result, bench) for name, result, bench in corners if not isinstance(result, str)]
    if failed:
        lines += ["## Failed corners", "", "| corner | failure |", "|---|---|"]
        lines += [f"| {name} | {text} |" for name, text in failed] + [""]
    if good:
        lines += ["## Return loss", "",
                  "Worst S11 from 50 MHz, with the control setting where it occurs.", "",
                  "| corner | to 2 GHz, 0.1 to 1.0 V | to 3 GHz, 0.1 to 1.0 V | to 3 GHz, 0 to 1.2 V "
                  "| model against transistors at 1 GHz |",
                  "|---|---|---|---|---|"]
        for name, summary, bench in good:
            cells = [f"{s11:.1f} dB ({control:.2f} V)" for s11, control in
                     (summary["s11_2g"], summary["s11_3g"], summary["s11_3g_all"])]
            error = bench.get("att_err_db")
            cells.append("not read" if error is None else f"{error:.3f} dB")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines += ["", "## Attenuation at 1 GHz", "", "| Vc (V) | law (dB) | " +
                  " | ".join(name for name, _, _ in good) + " |", "|---|---|" + "---|" * len(good)]
        for control in TABLE_CONTROL:
            values = [summary["att_db"].get(control) for _, summary, _ in good]
            lines.append(f"| {control:.1f} | {float(rf.law_db(control)):.2f} | " +
                         " | ".join("" if value is None else f"{value:.2f}" for value in values) + " |")
        lines += ["", "## Fitted parameters", "", "| figure | " + " | ".join(name for name, _, _ in good) + " |",
                  "|---|" + "---|" * len(good)]
        names = [name for name in good[0][2] if not name.startswith("att_")]
        for figure in names:
            lines.append(f"| {figure} | " + " | ".join(f"{bench.get(figure, float('nan')):.4g}"
                                                       for _, _, bench in good) + " |")
    return "\n".join(lines) + "\n"


def read_figures(path):
    """'name = number' lines of a bench log."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) == 3 and words[1] == "=":
                    try:
                        found[words[0]] = float(words[2])
                    except ValueError:
                        pass
    except OSError:
        pass
    return found


def _source():
    """The commit of the working tree, marked when it holds uncommitted changes."""
    try:
        described = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                   check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    if described.endswith("-dirty"):
        return f"commit {described[:-6]} with uncommitted changes"
    return f"commit {described}"


def sweep(folder, out, names=None):
    """The model over its range for each corner folder; returns the number of failed corners."""
    corners = []
    points = [(control, frequency) for control in SWEEP_CONTROL for frequency in SWEEP_FREQUENCY]
    if names is None:
        names = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    for name in names:
        corner = os.path.join(folder, name)
        bench = read_figures(os.path.join(corner, "command.log"))
        try:
            summary = sweep_summary(run_model(read_params(os.path.join(corner, "model_params.txt")), points, corner))
        except MeasureError as error:
            summary = str(error).replace("|", "/")
        corners.append((name, summary, bench))
    if not corners:
        raise MeasureError(f"no corner folders in {folder}")
    with open(out, "w") as handle:
        handle.write(sweep_markdown(corners, _source()))
    return sum(isinstance(summary, str) for _, summary, _ in corners)


# COMMAND LINE

def run(arguments):
    # fit, points and compare work in one run folder, $SIGNOFF_DIR by default;
    # sweep reads FOLDER/CORNER/model_params.txt for each corner named, or
    # for every corner folder.
    commands = ("fit", "points", "compare", "sweep")
    if arguments[:1] == ["sweep"]:
        if len(arguments) < 3:
            print("usage: python3 -m measure.model sweep FOLDER OUT [CORNER ...]", file=sys.stderr)
            return 2
        try:
            failed = sweep(arguments[1], arguments[2], arguments[3:] or None)
        except MeasureError as error:
            print(f"measure.model sweep: {error}", file=sys.stderr)
            return 1
        return 1 if failed else 0
    if not arguments or arguments[0] not in commands or len(arguments) > 2:
        print(f"usage: python3 -m measure.model {{{'|'.join(commands)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = lambda name: os.path.join(folder, name)
    try:
        if arguments[0] == "fit":
            params = fit(path("dc.txt"), path("arms.txt"), path("low.txt"), path("high.txt"))
            write_params(path("model_params.txt"), params)
            result = figures(params)
        elif arguments[0] == "points":
            with open(path("model_points.txt"), "w") as handle:
                for control, frequency in check_points(path("dc.txt"), path("check.txt")):
                    handle.write(f"{control:.6f} {frequency:.6e}\n")
            return 0
        else:
            result = compare(path("model.txt"), path("check.txt"), path("dc.txt"))
    except MeasureError as error:
        print(f"measure.model {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
