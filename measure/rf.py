"""Attenuation law and two-port figures with 50 ohm ports."""

import numpy as np

Z0 = 50.0
OHMS_PER_VOLT = 225.0


def law_db(control):
    """Attenuation that the control law asks for: 20 log10(1 + 225 Vc / 50)."""
    return 20.0 * np.log10(1.0 + OHMS_PER_VOLT * np.asarray(control, dtype=float) / Z0)


def s21(v_out, v_source):
    """S21 from the load voltage and the source's open-circuit voltage."""
    return 2.0 * np.asarray(v_out) / np.asarray(v_source)


def s11(v_in, v_source):
    """S11 from the voltage at the input port and the source's open-circuit voltage."""
    return 2.0 * np.asarray(v_in) / np.asarray(v_source) - 1.0


def db(ratio):
    return 20.0 * np.log10(np.abs(ratio))


def attenuation_db(v_out, v_source):
    """Insertion loss in dB, positive for a loss."""
    return -db(s21(v_out, v_source))


def dbm_to_emf(power_dbm):
    """Peak open-circuit voltage of a 50 ohm source whose available power is power_dbm."""
    return np.sqrt(8.0 * Z0 * 1e-3 * 10.0 ** (power_dbm / 10.0))
