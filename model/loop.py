"""Averaged small-signal loop of the converter."""

import numpy as np


def impedance_c(s, c):
    return 1.0 / (s * c)


def parallel(a, b):
    return a * b / (a + b)


def ccm_plant(f, vin, vramp, inductance, series_r, capacitance, esr, rload):
    """Control to output in continuous conduction: vin/vramp times the LC divider."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z_series = series_r + s * inductance
    z_shunt = parallel(rload, esr + impedance_c(s, capacitance))
    return vin / vramp * z_shunt / (z_series + z_shunt)


def dcm_plant(f, vin, vout, vramp, inductance, capacitance, rload, fsw):
    """Control to output in discontinuous conduction, one pole (reduced-order averaged model)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    m = vout / vin
    k = 2 * inductance * fsw / rload
    duty = np.sqrt(k * m * m / (1 - m))
    gain = 2 * vout / duty * (1 - m) / (2 - m) / vramp
    pole = (2 - m) / ((1 - m) * rload * capacitance)
    return gain / (1 + s / pole)


def type3(f, r1, r2, r3, c1, c2, c3, amp_gain=None):
    """Inverting gain from fb to comp; amp_gain (complex array) adds the amplifier's finite gain."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z_feedback = parallel(r2 + impedance_c(s, c1), impedance_c(s, c2))
    z_input = parallel(r1, r3 + impedance_c(s, c3))
    ideal = -z_feedback / z_input
    if amp_gain is None:
        return ideal
    return ideal / (1 + (1 + z_feedback / z_input) / np.asarray(amp_gain))


def margin(f, loop):
    """Crossover frequency and phase margin of a loop gain whose inversion is already removed."""
    f = np.asarray(f, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if f.ndim != 1 or f.size < 2 or f.shape != loop.shape:
        raise ValueError("frequency and loop gain must be equal 1-d arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(loop))):
        raise ValueError("loop gain has a non-finite point")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise")

    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    below = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if below.size == 0:
        raise ValueError("loop gain never crosses unity")

    # first crossing, interpolated in log frequency
    i = below[0]
    share = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
    log_f = np.log10(f[i]) + share * (np.log10(f[i + 1]) - np.log10(f[i]))
    crossing_phase = phase[i] + share * (phase[i + 1] - phase[i])
    return 10 ** log_f, 180 + np.degrees(crossing_phase)


def worst_margin(cases):
    """The case with the least phase margin, from (label, crossover, margin) triples."""
    cases = list(cases)
    if not cases:
        raise ValueError("no cases")
    return min(cases, key=lambda case: case[2])
