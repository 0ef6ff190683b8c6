# ------------------------------------------------------------------------------
# noise.py   Resolution as the sum of the noise lines
# ------------------------------------------------------------------------------
import math

import numpy as np

from .spice import BlockError

BAND = (0.1, 50.0)


def chopped_density(frequencies, density, chop_frequency):
    """Density that a square-wave chop at f_ch leaves at baseband, in V^2/Hz.

    The V-to-I's density at each odd harmonic k of f_ch comes down with the
    square wave's power in it, 8 / (pi^2 k^2). Beyond the last harmonic given
    the density is taken as that harmonic's, which overstates it once the
    V-to-I's pole filters, and keeps a white density exactly white.
    """
    frequencies, density = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float)
    orders = 2 * np.arange(len(frequencies)) + 1
    if len(frequencies) < 1 or len(density) != len(frequencies):
        raise BlockError("the chopped density needs one value at each odd harmonic of f_ch")
    if not np.allclose(frequencies, orders * chop_frequency, rtol=1e-6):
        raise BlockError(f"the chopped density is not given at the odd harmonics of f_ch = {chop_frequency:g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BlockError("the chopped density holds a negative or unreadable value")
    weights = 8 / (math.pi**2 * orders**2)
    return float(np.sum(weights * density) + (1 - np.sum(weights)) * density[-1])


def current_density(block, frequency):
    """R_dc's noise current into in at frequency, interpolated between the run's points, in A/rtHz."""
    frequencies, density = np.asarray(block["freq"], dtype=float), np.asarray(block["i_n"], dtype=float)
    if len(frequencies) < 2 or len(density) != len(frequencies) or np.any(np.diff(frequencies) <= 0):
        raise BlockError("the R_dc noise run gives no rising frequency axis")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BlockError("the R_dc noise density holds a negative or unreadable value")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BlockError(f"the R_dc noise run does not reach {frequency:g} Hz")
    return float(np.interp(frequency, frequencies, density))


def resolution(loop, noise_down, noise_up, integrator, preamp, dcloop, frequency=1e6, cin=5e-12, band=BAND):
    """rms capacitance of one reading, by line, in F.

    White noise at the input node folds in from both sidebands and, through
    the down-converter's odd harmonics, from 3f and 5f; noise at the
    down-converter outputs or the up-converter input enters at baseband.
    The switching cells' lines are estimates from .noise with the LO held
    at a peak or at balance. The up-converter's input line is the chopped
    one, and upconv_input_held, which the total leaves out, is the same line
    with the chop held.
    """
    bandwidth = band[1] - band[0]
    beta = loop.beta(frequency, cin)
    c_total = loop.c_f / abs(beta)
    gain_pre = abs(loop.preamp(frequency))
    gain_down = abs(loop.downconv(frequency))
    fold = math.sqrt(1 + sum(ratio**2 for ratio in loop.d_harmonic.values()))
    white = c_total * math.sqrt(2 * bandwidth) * fold / loop.vx

    lines = {}
    lines["preamp"] = preamp["en_in"] * white

    # R_dc's current at in is e = i / (w C_tot) there, at each harmonic the
    # down-converter folds in
    orders = {1: 1.0} | {int(n): ratio for n, ratio in loop.d_harmonic.items()}
    folded = sum((ratio * current_density(dcloop, n * frequency) / (2 * math.pi * n * frequency))**2
                 for n, ratio in orders.items())
    lines["dcloop"] = math.sqrt(2 * bandwidth * folded) / loop.vx
    lines["downconv_pair"] = noise_down["e_rf"] / gain_pre * white

    # quad 1/f: 2 I v_n / (pi A) in operation against gm v_n at balance
    ratio = 2 * noise_down["pair_current_a"] / (math.pi * loop.lo_gate_down * noise_down["pair_gm_s"])
    lines["downconv_quad"] = noise_down["quad_out_rms"] * ratio / (gain_down * gain_pre) * c_total / loop.vx

    lines["integrator"] = integrator["e_int_rms"] / (gain_down * gain_pre) * c_total / loop.vx
    scale = loop.c_f * abs(loop.upconv(frequency) * loop.harmonic_factor(frequency)) / loop.vx
    chopped = chopped_density(noise_up["chop_freq"], noise_up["chop_density"], loop.chop_frequency)
    lines["upconv_input"] = math.sqrt(bandwidth * chopped) * scale
    lines["upconv_output"] = noise_up["e_fbp"] * math.sqrt(2 * bandwidth) * loop.c_f / loop.vx
    lines["total"] = math.sqrt(sum(value**2 for value in lines.values()))
    lines["upconv_input_held"] = noise_up["e_in_rms"] * scale
    return lines
