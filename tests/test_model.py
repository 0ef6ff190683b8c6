# ------------------------------------------------------------------------------
# test_model.py   Loop model arithmetic on blocks with known answers
# ------------------------------------------------------------------------------
import cmath
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, spice, transistors  # noqa: E402
from model.__main__ import agreement_pct, worst_margin  # noqa: E402
from model import loop as loop_module  # noqa: E402
from model.loop import Clipped, Loop, chop_timing  # noqa: E402
from model.noise import chopped_density, resolution  # noqa: E402
from model.spice import BlockError  # noqa: E402

C_UNIT = 100e-15
C_F = 2 * C_UNIT
C_REST = 5.8e-12
TAU = 2.5e-6
F_CHOP = 100e3
HARMONICS = 2 * np.arange(16) + 1


def synthetic(a_pre=7.0, d=4.0, d_phase_deg=0.0, d_phase_10mhz_deg=None, u=-0.5, a0=1e4, bend=0.0, reference_scale=1.0,
              chop_gain=1.0, delay=0.0):
    """Blocks of a loop with flat responses, beta = 1/30 at 5 pF and tau = 2.5 us."""
    freq = np.logspace(5, 8, 61)
    omega = 2 * np.pi * freq
    beta = C_F / (C_F + C_REST)
    low = np.logspace(-2, 8, 401)
    h_int = -a0 / (1 + 1j * 2 * np.pi * low * TAU * (1 + a0))
    phases = [d_phase_deg] * len(blocks.EXCITATIONS)
    if d_phase_10mhz_deg is not None:
        phases = [d_phase_deg if f < 5e6 else d_phase_10mhz_deg for f in blocks.EXCITATIONS]
    levels = np.linspace(-0.8, 0.8, 33)
    curve = u * levels * (1 + bend * levels)
    return {
        "preamp": {"freq": freq.tolist(), "a": [[a_pre, 0.0]] * len(freq), "beta": [[beta, 0.0]] * len(freq),
                   "cin_f": 5e-12, "en_in": 4e-9},
        "refcap": {"freq": freq.tolist(), "y_on": [[0.0, w * C_UNIT / reference_scale] for w in omega],
                   "y_off": [[0.0, 0.0]] * len(freq), "y_test": [[0.0, w * C_F] for w in omega]},
        "integrator": {"freq": low.tolist(), "h": [[h.real, h.imag] for h in h_int], "offset_v": 0.0, "e_int_rms": 0.0},
        "downconv": {"freq": blocks.EXCITATIONS,
                     "d": [[d * math.cos(math.radians(p)), d * math.sin(math.radians(p))] for p in phases],
                     "harmonics": {"3": 0.0, "5": 0.0}, "offset_i_v": 0.0, "offset_q_v": 0.0, "lo_gate_v": 0.28},
        "upconv": {"levels": levels.tolist(), "f1": [[v, 0.0] for v in curve],
                   "f3": [[0.0, 0.0]] * len(levels), "f5": [[0.0, 0.0]] * len(levels),
                   "freq": blocks.EXCITATIONS, "response_vid": 0.15,
                   "response": [[u * 0.15 * (1 + bend * 0.15), 0.0]] * len(blocks.EXCITATIONS), "lo_gate_v": 0.08,
                   "chop_ratio": [chop_gain, 0.0], "chb_edge_deg": 90.0},
        "dcloop_noise": {"freq": freq.tolist(), "i_n": [0.0] * len(freq)},
        "downconv_noise": {"e_rf": 0.0, "pair_current_a": 30e-6, "pair_gm_s": 2.5e-4, "quad_out_rms": 0.0},
        "upconv_noise": {"e_in_rms": 0.0, "e_fbp": 0.0,
                         "chop_freq": (F_CHOP * HARMONICS).tolist(), "chop_density": [0.0] * len(HARMONICS),
                         "baseband_freq": low[30:].tolist(),
                         "baseband": [[math.cos(w * delay), -math.sin(w * delay)] for w in 2 * np.pi * low[30:]]},
    }


# ------------------------------------------------------------------------------
# Loop response
# ------------------------------------------------------------------------------

def test_single_pole_loop_bandwidth():
    # K = beta A D U = 7 * 4 * 0.5 / 30 = 0.4667, f* = K / (2 pi tau) = 29.71 kHz
    loop = Loop(synthetic())
    assert abs(loop.product(1e6, 5e-12)) == pytest.approx(0.46667, rel=1e-4)
    assert loop.fstar(1e6, 5e-12) == pytest.approx(29.71e3, rel=2e-3)


def test_bandwidth_scales_with_beta():
    # at 10 pF, 1/beta = 30 + 5 pF / 0.2 pF = 55, so f* falls by 30/55
    loop = Loop(synthetic())
    assert loop.fstar(1e6, 10e-12) / loop.fstar(1e6, 5e-12) == pytest.approx(30 / 55, rel=1e-4)


def test_chop_gain_scales_k_and_not_the_calibration():
    # a 3% deficit takes K to 0.46667 x 0.97 = 0.45267 and f* to 28.82 kHz,
    # and raises V_I by 1/0.97 while X stays 2
    held, chopped = settled(Loop(synthetic())), settled(Loop(synthetic(chop_gain=0.97)))
    assert abs(chopped.product(1e6, 5e-12)) == pytest.approx(0.45267, rel=1e-4)
    assert chopped.fstar(1e6, 5e-12) == pytest.approx(28.82e3, rel=2e-3)
    assert chopped.fstar(1e6, 5e-12) / held.fstar(1e6, 5e-12) == pytest.approx(0.97, rel=1e-9)
    assert chopped.readings(1e6, 5e-12)[2].imag == pytest.approx(0.4 / 0.97, rel=1e-3)
    assert chopped.cap_error_pct(1e6, 5e-12) == pytest.approx(0.0, abs=1e-3)


def test_chop_ratio_by_hand():
    # held swings 0.30 - (-0.28) = 0.58, running 0.2935 - (-0.2749) = 0.5684,
    # so g = 0.98; the offset that shifts both held levels drops out
    held = [(0.30, 0.01), (-0.28, -0.01)]
    running = [(0.2935, 0.0098), (-0.2749, -0.0098)]
    ratio = blocks.chop_ratio(running, held)
    assert ratio.real == pytest.approx(0.98, rel=1e-6)
    assert ratio.imag == pytest.approx(0.0, abs=1e-4)
    assert abs(blocks.chop_ratio(held, running)) == pytest.approx(1 / 0.98, rel=1e-6)


def test_chop_ratio_keeps_a_rotation():
    # a running fundamental that lags by b1 = a1 tan 2 degrees rotates g by -2 degrees
    held = [(0.3, 0.0), (-0.3, 0.0)]
    lag = math.tan(math.radians(2))
    running = [(0.3, 0.3 * lag), (-0.3, -0.3 * lag)]
    assert math.degrees(cmath.phase(blocks.chop_ratio(running, held))) == pytest.approx(-2.0, abs=1e-6)


def test_chop_ratio_without_a_held_swing_fails():
    with pytest.raises(BlockError):
        blocks.chop_ratio([(0.3, 0.0), (-0.3, 0.0)], [(0.1, 0.0), (0.1, 0.0)])


def test_rotation_sets_margin_both_signs():
    # psi of 30 degrees either way leaves 90 - 30 = 60 degrees
    for phase in (-30.0, 30.0):
        loop = Loop(synthetic(d_phase_deg=phase))
        assert loop.psi_deg(1e6, 5e-12) == pytest.approx(phase, abs=1e-6)
        assert loop.phase_margin(1e6, 5e-12) == pytest.approx(60.0, abs=0.2)


def test_no_rotation_margin():
    assert Loop(synthetic()).phase_margin(1e6, 5e-12) == pytest.approx(90.0, abs=0.2)


def test_baseband_delay_takes_margin_and_speeds_settling():
    # 200 ns at the 29.71 kHz crossover is 2.139 degrees; the real pole
    # solves r = w_c e^(r t), which gives 1.0389 w_c or 30.87 kHz
    plain, late = Loop(synthetic()), Loop(synthetic(delay=200e-9))
    assert plain.settling(1e6, 5e-12) == pytest.approx(plain.fstar(1e6, 5e-12), rel=2e-3)
    assert plain.phase_margin(1e6, 5e-12) - late.phase_margin(1e6, 5e-12) == pytest.approx(2.139, abs=0.05)
    assert late.settling(1e6, 5e-12) == pytest.approx(30.87e3, rel=3e-3)


def test_settling_of_a_complex_pair():
    # 3 us at 29.71 kHz is beyond 1 / (e w_c), so the pole is a complex pair;
    # x + e^(-0.56 x) = 0 in units of w_c has its principal root at
    # W_0(-0.56) / 0.56 = -1.281 +- 1.599j, so V_I decays at 1.281 f*
    loop = Loop(synthetic(delay=3e-6))
    lag = math.radians(90 - loop.phase_margin(1e6, 5e-12))
    assert lag == pytest.approx(2 * math.pi * 29.71e3 * 3e-6, rel=0.02)
    assert loop.settling(1e6, 5e-12) == pytest.approx(1.281 * loop.fstar(1e6, 5e-12), rel=0.02)


def test_growing_loop_settles_at_a_negative_rate():
    assert Loop(synthetic(u=0.5)).settling(1e6, 5e-12) < 0


@pytest.mark.parametrize("z, expected", [(-0.3, complex(-0.48940, 0)), (-1.0, complex(-0.31813, 1.33724)),
                                         (0.5, complex(0.35173, 0))])
def test_lambert_w_principal_branch(z, expected):
    assert loop_module.lambert_w0(z) == pytest.approx(expected, abs=1e-5)


def test_inverted_loop_has_negative_margin():
    # an up-converter of the wrong sign turns the integrators' feedback positive
    loop = Loop(synthetic(u=0.5))
    assert loop.phase_margin(1e6, 5e-12) < 0


def test_worst_margin_in_both_orders():
    # 10 degrees of lag below 5 MHz and 40 above: the worst is 50 at 10 MHz
    loop = Loop(synthetic(d_phase_deg=-10.0, d_phase_10mhz_deg=-40.0))
    for frequencies in ([1e6, 10e6], [10e6, 1e6]):
        margin, frequency, _ = worst_margin(loop, frequencies, [5e-12, 1e-12])
        assert margin == pytest.approx(50.0, abs=0.3)
        assert frequency == 10e6


# ------------------------------------------------------------------------------
# Readings and calibration
# ------------------------------------------------------------------------------

def settled(loop):
    """The loop read with 200 us of settling before each reading, so that no
    settling residue enters a calibration worked by hand."""
    loop.timeline = [1e-6, 200e-6, 410e-6, 620e-6, 10e-6]
    return loop


def test_linear_loop_recovers_two_units():
    loop = settled(Loop(synthetic()))
    assert loop.cap_error_pct(1e6, 5e-12) == pytest.approx(0.0, abs=1e-3)
    assert loop.calibrated(1e6, 5e-12).imag == pytest.approx(0.0, abs=1e-5)


def test_reference_one_percent_small_reads_one_percent_high():
    loop = settled(Loop(synthetic(reference_scale=1.01)))
    assert loop.cap_error_pct(1e6, 5e-12) == pytest.approx(1.0, abs=2e-3)


def test_bent_curve_by_hand():
    # F(v) = -0.5 v (1 + 0.1 v) must give 0.1 V and 0.2 V of feedback:
    # 0.05 v^2 + 0.5 v = 0.1 and 0.2, so v = 0.19615 and 0.38516, X = 1.96360
    loop = settled(Loop(synthetic(bend=0.1, a0=1e6)))
    reference = (-0.5 + math.sqrt(0.25 + 0.02)) / 0.1
    test = (-0.5 + math.sqrt(0.25 + 0.04)) / 0.1
    expected = 100 * (test / reference - 2) / 2
    assert expected == pytest.approx(-1.820, abs=1e-3)
    assert loop.cap_error_pct(1e6, 5e-12) == pytest.approx(expected, abs=5e-3)


def test_readings_sign():
    # a capacitance reads with V_I positive and V_R near zero
    zero, reference, test = settled(Loop(synthetic())).readings(1e6, 5e-12)
    assert test.imag == pytest.approx(0.2 / 0.5, rel=1e-3)
    assert abs(test.real) < 1e-4


def test_reading_beyond_the_curve_clips():
    # 2 pF needs 2 V at fbp, and the curve ends at 0.4 V
    loop = Loop(synthetic())
    with pytest.raises(Clipped):
        loop.calibrated(1e6, 5e-12, 2j * math.pi * 1e6 * 2e-12)


def test_agreement_both_orders():
    assert agreement_pct(-1.0, 1.0) == pytest.approx(100 * (0.99 / 1.01 - 1), abs=1e-9)
    assert agreement_pct(1.0, -1.0) == pytest.approx(100 * (1.01 / 0.99 - 1), abs=1e-9)
    assert agreement_pct(0.5, 0.5) == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_resolution_lines_by_hand():
    # 10 uV in 49.9 Hz held, and 1 uV/rtHz white at the chop's harmonics
    data = synthetic()
    data["upconv_noise"]["e_in_rms"] = 10e-6
    data["upconv_noise"]["chop_density"] = [1e-12] * len(HARMONICS)
    loop = Loop(data)
    lines = resolution(loop, data["downconv_noise"], data["upconv_noise"], data["integrator"], data["preamp"],
                       data["dcloop_noise"])
    # 4 nV x 6 pF x sqrt(2 x 49.9 Hz) / 0.2 V = 1.199 aF
    assert lines["preamp"] == pytest.approx(4e-9 * 6e-12 * math.sqrt(99.8) / 0.2, rel=1e-3)
    # 200 fF x 0.5 x 10 uV / 0.2 V = 5 aF held
    assert lines["upconv_input_held"] == pytest.approx(5e-18, rel=1e-3)
    # 200 fF x 0.5 x 1 uV x sqrt(49.9) / 0.2 V = 3.532 aF chopped
    assert lines["upconv_input"] == pytest.approx(3.532e-18, rel=1e-3)
    assert lines["total"] == pytest.approx(math.hypot(lines["preamp"], lines["upconv_input"]), rel=1e-9)


@pytest.mark.parametrize("third", [0.0, -0.15])
def test_dcloop_line_by_hand(third):
    # 100 fA/rtHz x sqrt(2 x 49.9 Hz) / (2 pi 1 MHz x 0.2 V) = 0.795 aF, and
    # the third harmonic adds (0.15 / 3)^2 of its power
    data = synthetic()
    data["dcloop_noise"]["i_n"] = [100e-15] * len(data["dcloop_noise"]["freq"])
    data["downconv"]["harmonics"]["3"] = third
    loop = Loop(data)
    lines = resolution(loop, data["downconv_noise"], data["upconv_noise"], data["integrator"], data["preamp"],
                       data["dcloop_noise"])
    expected = 100e-15 * math.sqrt(99.8) / (2 * math.pi * 1e6 * 0.2) * math.sqrt(1 + (third / 3)**2)
    assert lines["dcloop"] == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(0.795e-18 * math.sqrt(1 + (third / 3)**2), rel=2e-3)


def test_dcloop_density_must_cover_the_harmonics():
    data = synthetic()
    loop = Loop(data)
    short = {"freq": [1e5, 2e6], "i_n": [1e-13, 1e-13]}
    with pytest.raises(BlockError, match="does not reach"):
        resolution(loop, data["downconv_noise"], data["upconv_noise"], data["integrator"], data["preamp"], short)
    garbled = {"freq": [1e5, 1e8], "i_n": [1e-13, float("nan")]}
    with pytest.raises(BlockError, match="unreadable"):
        resolution(loop, data["downconv_noise"], data["upconv_noise"], data["integrator"], data["preamp"], garbled)


def test_chopped_white_density_stays_white():
    # weights 8 / (pi^2 k^2) over odd k sum to 1, the tail included
    white = [4e-12] * len(HARMONICS)
    assert chopped_density(F_CHOP * HARMONICS, white, F_CHOP) == pytest.approx(4e-12, rel=1e-12)


def test_chopped_flicker_by_hand():
    # S = S_w (1 + f_c / f) with f_c = f_ch: S_w (1 + (8 / pi^2) sum 1/k^3) over
    # odd k, which is S_w (1 + 7 zeta(3) / pi^2) = 1.8526 S_w
    density = 1e-12 * (1 + 1 / HARMONICS)
    assert chopped_density(F_CHOP * HARMONICS, density, F_CHOP) == pytest.approx(1.8526e-12, rel=1e-3)


def test_chopped_line_in_the_resolution():
    # the flicker density above gives 3.532 aF x sqrt(1.8526) = 4.807 aF
    data = synthetic()
    data["upconv_noise"]["chop_density"] = (1e-12 * (1 + 1 / HARMONICS)).tolist()
    loop = Loop(data)
    lines = resolution(loop, data["downconv_noise"], data["upconv_noise"], data["integrator"], data["preamp"],
                       data["dcloop_noise"])
    assert lines["upconv_input"] == pytest.approx(4.807e-18, rel=2e-3)


def test_chopped_density_needs_the_odd_harmonics():
    with pytest.raises(BlockError):
        chopped_density(F_CHOP * HARMONICS, [1e-12] * len(HARMONICS), 2 * F_CHOP)
    with pytest.raises(BlockError):
        chopped_density(2 * F_CHOP * np.arange(1, 17), [1e-12] * 16, F_CHOP)
    with pytest.raises(BlockError):
        chopped_density(F_CHOP * HARMONICS, [1e-12] * 15, F_CHOP)
    with pytest.raises(BlockError):
        chopped_density(F_CHOP * HARMONICS, [float("nan")] * len(HARMONICS), F_CHOP)


def test_chopped_density_from_a_rawfile(tmp_path, monkeypatch):
    # two input-side devices of 3 and 4 uV/rtHz at fbp over a gain of 2 give
    # 2.5 uV/rtHz at the input; an output-side device is left out
    path = tmp_path / "noise.raw"
    names = ["frequency", "inoise_spectrum", "onoise.m.xupi.xtla.msky130_fd_pr__nfet_01v8",
             "onoise.m.xupi.xtla.msky130_fd_pr__nfet_01v8.1overf", "onoise_r.xupi.xrdeg.rbody",
             "onoise.m.xupi.xqa1.msky130_fd_pr__nfet_01v8_lvt", "onoise_spectrum"]
    frequencies = [100e3, 300e3]
    rows = [[f, 1.0, 3e-6, 2e-6, 4e-6, 9e-6, 2.0] for f in frequencies]
    text = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    text += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    text += ["Values:"]
    for index, row in enumerate(rows):
        text += [f" {index}\t{row[0]:e}"] + [f"\t{number:e}" for number in row[1:]]
    path.write_text("\n".join(text) + "\n")
    vectors = spice.raw_table(path)
    assert vectors["frequency"].tolist() == frequencies
    with pytest.raises(BlockError):
        blocks.chop_density(vectors, F_CHOP, 2, "test")
    monkeypatch.setattr(blocks, "UPCONV_INPUT_SIDE", ("xtla", "xrdeg"))
    assert blocks.chop_density(vectors, F_CHOP, 2, "test") == pytest.approx([6.25e-12, 6.25e-12], rel=1e-9)
    with pytest.raises(BlockError):
        blocks.chop_density(vectors, 2 * F_CHOP, 2, "test")
    path.write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(BlockError):
        spice.raw_table(path)


def test_quad_line_by_hand():
    # 10 uV at balance x 2 I / (pi A gm) = 10u x 60u / (pi 0.28 x 2.5e-4) = 2.728 uV,
    # over D A = 28 and times 6 pF / 0.2 V
    data = synthetic()
    data["downconv_noise"]["quad_out_rms"] = 10e-6
    loop = Loop(data)
    lines = resolution(loop, data["downconv_noise"], data["upconv_noise"], data["integrator"], data["preamp"],
                       data["dcloop_noise"])
    expected = 10e-6 * 60e-6 / (math.pi * 0.28 * 2.5e-4) / 28 * 6e-12 / 0.2
    assert lines["downconv_quad"] == pytest.approx(expected, rel=1e-3)


# ------------------------------------------------------------------------------
# Missing or garbled block results
# ------------------------------------------------------------------------------

def test_missing_block_fails():
    data = synthetic()
    del data["downconv"]
    with pytest.raises(BlockError):
        Loop(data)


def test_garbled_block_fails():
    data = synthetic()
    data["preamp"]["a"] = "seven"
    with pytest.raises(BlockError):
        Loop(data)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.load(tmp_path / "blocks.json")
    (tmp_path / "blocks.json").write_text("{ not json")
    with pytest.raises(BlockError):
        blocks.load(tmp_path / "blocks.json")


def test_printed_figures():
    found = spice.figures("a1 = -0.0935\nnoise here\nlo_gate_v = 0.28\n")
    assert found == {"a1": -0.0935, "lo_gate_v": 0.28}
    with pytest.raises(BlockError):
        spice.figures("a1 = nan\n")
    with pytest.raises(BlockError):
        spice.need(found, "b1")


def test_table_with_a_short_row_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" frequency a_re a_im\n 1e5 7 0\n 2e5 7\n")
    with pytest.raises(BlockError):
        spice.table(path)


def test_unknown_param_fails():
    with pytest.raises(BlockError):
        spice.compose("preamp.sp", "h.spice", "c.spice", {"no_such_param": 1})
    text = spice.compose("downconv.sp", "h.spice", "c.spice", {"flo": 2e6})
    assert ".param flo=2000000.0 " in text and ".include h.spice" in text


def test_noise_totals_by_device():
    # a MOSFET's parts are not counted again, a resistor's body and head are
    log = ("inoise_total.m.xupi.xtla.msky130_fd_pr__nfet_01v8 = 3e-6\n"
           "inoise_total.m.xupi.xtla.msky130_fd_pr__nfet_01v8.1overf = 2.9e-6\n"
           "inoise_total_r.xupi.xrdeg.rbody = 3e-8\n"
           "inoise_total_r.xupi.xrdeg.rbody_thermal = 3e-8\n"
           "inoise_total_r.xupi.xrdeg.rhead = 4e-8\n")
    found = blocks.device_totals(log, "inoise_total", "xupi", ("xtla", "xrdeg"), "test")
    assert found["xtla"] == pytest.approx(9e-12, rel=1e-9)
    assert found["xrdeg"] == pytest.approx(25e-16, rel=1e-9)


def test_noise_totals_need_every_device():
    log = "onoise_total.m.xdut.xm_q1.msky130_fd_pr__pfet_01v8_lvt = 1e-6\n"
    with pytest.raises(BlockError):
        blocks.device_totals(log, "onoise_total", "xdut", blocks.DOWNCONV_QUAD, "test")


def test_chop_frequency_from_the_deck(tmp_path):
    deck = tmp_path / "recovery.sp"
    deck.write_text("* deck\n.param vdd=1.8 cin=5p freq=2meg nchop=20\n")
    frequency, count = chop_timing(deck)
    assert frequency / count == pytest.approx(100e3, rel=1e-12)
    deck.write_text("* deck\n.param vdd=1.8 cin=5p freq=2meg\n")
    with pytest.raises(BlockError):
        chop_timing(deck)
    deck.write_text("* deck\n.param vdd=1.8 cin=5p freq=2meg nchop=2.5\n")
    with pytest.raises(BlockError):
        chop_timing(deck)


def test_loop_takes_the_bench_chop_rate():
    frequency, count = chop_timing()
    assert Loop(synthetic()).chop_frequency == pytest.approx(frequency / count, rel=1e-12)


def test_transistor_deck_uses_the_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    text = transistors.deck(tmp_path)
    assert ".include /corner/header.spice" in text and ".include /corner/cells.spice" in text
    assert "vdd=1.62" in text and ".lib " not in text
    assert f".include {transistors.ROOT / 'benches' / 'chop.inc'}" in text
    assert ".include" not in (tmp_path / "umbel_top.spice").read_text()
    bare = tmp_path / "bare.sp"
    bare.write_text("* no lines to replace\n.end\n")
    monkeypatch.setattr(transistors, "RECOVERY_DECK", bare)
    with pytest.raises(BlockError):
        transistors.deck(tmp_path)


def test_transistor_deck_without_the_chop_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    unchopped = tmp_path / "recovery.sp"
    unchopped.write_text("\n".join(line for line in transistors.RECOVERY_DECK.read_text().splitlines()
                                    if line.strip() != ".include chop.inc") + "\n")
    monkeypatch.setattr(transistors, "RECOVERY_DECK", unchopped)
    with pytest.raises(BlockError):
        transistors.deck(tmp_path)


def test_block_decks_take_the_chop_timing():
    text = spice.compose("upconv_chop.sp", "h.spice", "c.spice", {"nchop": 10, "chop_on": 0})
    assert f".include {spice.BENCHES / 'chop.inc'}" in text
    assert ".param chop_on=0 " in text and "nchop=10 " in text
