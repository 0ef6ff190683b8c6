# ------------------------------------------------------------------------------
# noise.py   Resolution as the sum of the noise lines
# ------------------------------------------------------------------------------
import math

BAND = (0.1, 50.0)


def resolution(loop, noise_down, noise_up, integrator, preamp, frequency=1e6, cin=5e-12, band=BAND):
    """rms capacitance of one reading, by line, in F.

    White noise at the input node folds in from both sidebands and, through
    the down-converter's odd harmonics, from 3f and 5f; noise at the
    down-converter outputs or the up-converter input enters at baseband.
    The switching cells' lines are estimates from .noise with the LO held
    at a peak or at balance.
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
    lines["downconv_pair"] = noise_down["e_rf"] / gain_pre * white

    # quad 1/f: 2 I v_n / (pi A) in operation against gm v_n at balance
    ratio = 2 * noise_down["pair_current_a"] / (math.pi * loop.lo_gate_down * noise_down["pair_gm_s"])
    lines["downconv_quad"] = noise_down["quad_out_rms"] * ratio / (gain_down * gain_pre) * c_total / loop.vx

    lines["integrator"] = integrator["e_int_rms"] / (gain_down * gain_pre) * c_total / loop.vx
    scale = loop.c_f * abs(loop.upconv(frequency) * loop.harmonic_factor(frequency)) / loop.vx
    lines["upconv_input"] = noise_up["e_in_rms"] * scale
    lines["upconv_output"] = noise_up["e_fbp"] * math.sqrt(2 * bandwidth) * loop.c_f / loop.vx
    lines["total"] = math.sqrt(sum(value**2 for value in lines.values()))
    return lines
