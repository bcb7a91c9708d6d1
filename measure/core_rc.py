"""Replica against RF device, both read from one resistance extraction."""

import numpy as np

from .runs import setting, tag
from .wrdata import MeasureError, read_blocks, vector

N = 2  # bridge over linearity replica
LEVELS = (0.10, 0.55, 1.00)


def _by_level(path):
    table = {}
    for block in read_blocks(path):
        if len(vector(block, "vc_set")) != 1:
            raise MeasureError(f"{path}: {len(vector(block, 'vc_set'))} rows in one control setting")
        level = round(setting(block), 3)
        if level in table:
            raise MeasureError(f"{path}: Vc = {level} written twice")
        table[level] = block
    missing = [level for level in LEVELS if level not in table]
    if missing:
        raise MeasureError(f"{path}: no run at Vc = {', '.join(str(level) for level in missing)}")
    return table


def _value(row, name):
    return float(np.real(vector(row, name))[0])


def _positive(name, value):
    if not value > 0:
        raise MeasureError(f"{name} is {value:.6g}, not positive")
    return value


def level_figures(row):
    """Signed ratio errors and excesses over the capacitance-only netlist at one control setting.

    The bridge is forced to the replica's drop, and the arms' current at
    the same voltage is taken off its current. The matching figure compares
    the replica's input voltage at I_m with the RF bridged-T's at 8 I_m.
    """
    drop = _positive("replica drop", _value(row, "v(rep_s)") - _value(row, "v(rep_g)"))
    i_rep = _positive("I_rep", _value(row, "i_rep"))
    sensed = drop / i_rep
    sensed_c = _positive("capacitance-only replica drop", _value(row, "v(rep_s_c)") - _value(row, "v(rep_g_c)")) / i_rep
    r1 = drop / _positive("bridge current", _value(row, "i_br") - _value(row, "i_arm"))
    r1_c = drop / _positive("capacitance-only bridge current", _value(row, "i_br_c") - _value(row, "i_arm_c"))
    replica_in = _positive("v(mrep)", _value(row, "v(mrep)"))
    rf_in = _positive("v(mat_in)", _value(row, "v(mat_in)"))
    return {
        "lin_err_pct": 100.0 * (sensed / N / r1 - 1.0),
        "mat_err_pct": 100.0 * (replica_in / rf_in - 1.0),
        "replica_excess_ohm": sensed - sensed_c,
        "bridge_excess_ohm": r1 - r1_c,
        "r1_ohm": r1,
    }


def figures(path):
    """Worst replica-to-RF ratio errors over Vc = 0.1, 0.55 and 1.0 V, in percent."""
    table = _by_level(path)
    result = {}
    for level in LEVELS:
        for name, value in level_figures(table[level]).items():
            result[f"{name}_{tag(level)}"] = value
    result["lin_ratio_err_pct"] = max(abs(result[f"lin_err_pct_{tag(level)}"]) for level in LEVELS)
    result["mat_ratio_err_pct"] = max(abs(result[f"mat_err_pct_{tag(level)}"]) for level in LEVELS)
    if not all(np.isfinite(value) for value in result.values()):
        raise MeasureError("a figure that is not finite")
    return result
