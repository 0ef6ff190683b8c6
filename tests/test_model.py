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
from model.loop import Clipped, Loop  # noqa: E402
from model.noise import resolution  # noqa: E402
from model.spice import BlockError  # noqa: E402

C_UNIT = 100e-15
C_F = 2 * C_UNIT
C_REST = 5.8e-12
TAU = 2.5e-6


def synthetic(a_pre=7.0, d=4.0, d_phase_deg=0.0, d_phase_10mhz_deg=None, u=-0.5, a0=1e4, bend=0.0, reference_scale=1.0):
    """Blocks of a loop with flat responses, beta = 1/30 at 5 pF and tau = 2.5 us."""
    freq = np.logspace(5, 8, 61)
    omega = 2 * np.pi * freq
    beta = C_F / (C_F + C_REST)
    low = np.logspace(-2, 8, 101)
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
                   "response": [[u * 0.15 * (1 + bend * 0.15), 0.0]] * len(blocks.EXCITATIONS), "lo_gate_v": 0.08},
        "downconv_noise": {"e_rf": 0.0, "pair_current_a": 30e-6, "pair_gm_s": 2.5e-4, "quad_out_rms": 0.0},
        "upconv_noise": {"e_in_rms": 0.0, "e_fbp": 0.0},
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


def test_rotation_sets_margin_both_signs():
    # psi of 30 degrees either way leaves 90 - 30 = 60 degrees
    for phase in (-30.0, 30.0):
        loop = Loop(synthetic(d_phase_deg=phase))
        assert loop.psi_deg(1e6, 5e-12) == pytest.approx(phase, abs=1e-6)
        assert loop.phase_margin(1e6, 5e-12) == pytest.approx(60.0, abs=0.2)


def test_no_rotation_margin():
    assert Loop(synthetic()).phase_margin(1e6, 5e-12) == pytest.approx(90.0, abs=0.2)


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

def test_linear_loop_recovers_two_units():
    loop = Loop(synthetic())
    assert loop.cap_error_pct(1e6, 5e-12) == pytest.approx(0.0, abs=1e-3)
    assert loop.calibrated(1e6, 5e-12).imag == pytest.approx(0.0, abs=1e-5)


def test_reference_one_percent_small_reads_one_percent_high():
    loop = Loop(synthetic(reference_scale=1.01))
    assert loop.cap_error_pct(1e6, 5e-12) == pytest.approx(1.0, abs=2e-3)


def test_bent_curve_by_hand():
    # F(v) = -0.5 v (1 + 0.1 v) must give 0.1 V and 0.2 V of feedback:
    # 0.05 v^2 + 0.5 v = 0.1 and 0.2, so v = 0.19615 and 0.38516, X = 1.96360
    loop = Loop(synthetic(bend=0.1, a0=1e6))
    reference = (-0.5 + math.sqrt(0.25 + 0.02)) / 0.1
    test = (-0.5 + math.sqrt(0.25 + 0.04)) / 0.1
    expected = 100 * (test / reference - 2) / 2
    assert expected == pytest.approx(-1.820, abs=1e-3)
    assert loop.cap_error_pct(1e6, 5e-12) == pytest.approx(expected, abs=5e-3)


def test_readings_sign():
    # a capacitance reads with V_I positive and V_R near zero
    zero, reference, test = Loop(synthetic()).readings(1e6, 5e-12)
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
    data = synthetic()
    data["upconv_noise"]["e_in_rms"] = 10e-6
    loop = Loop(data)
    lines = resolution(loop, data["downconv_noise"], data["upconv_noise"], data["integrator"], data["preamp"])
    # 4 nV x 6 pF x sqrt(2 x 49.9 Hz) / 0.2 V = 1.199 aF
    assert lines["preamp"] == pytest.approx(4e-9 * 6e-12 * math.sqrt(99.8) / 0.2, rel=1e-3)
    # 200 fF x 0.5 x 10 uV / 0.2 V = 5 aF
    assert lines["upconv_input"] == pytest.approx(5e-18, rel=1e-3)
    assert lines["total"] == pytest.approx(math.hypot(lines["preamp"], lines["upconv_input"]), rel=1e-9)


def test_quad_line_by_hand():
    # 10 uV at balance x 2 I / (pi A gm) = 10u x 60u / (pi 0.28 x 2.5e-4) = 2.728 uV,
    # over D A = 28 and times 6 pF / 0.2 V
    data = synthetic()
    data["downconv_noise"]["quad_out_rms"] = 10e-6
    loop = Loop(data)
    lines = resolution(loop, data["downconv_noise"], data["upconv_noise"], data["integrator"], data["preamp"])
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


def test_transistor_deck_uses_the_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    text = transistors.deck(tmp_path)
    assert ".include /corner/header.spice" in text and ".include /corner/cells.spice" in text
    assert "vdd=1.62" in text and ".lib " not in text
    assert ".include" not in (tmp_path / "umbel_top.spice").read_text()
    bare = tmp_path / "bare.sp"
    bare.write_text("* no lines to replace\n.end\n")
    monkeypatch.setattr(transistors, "RECOVERY_DECK", bare)
    with pytest.raises(BlockError):
        transistors.deck(tmp_path)
