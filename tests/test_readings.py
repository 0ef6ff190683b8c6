# ------------------------------------------------------------------------------
# test_readings.py   Known answers for the bench measures
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readings  # noqa: E402

FREQ = 1e6
STEP = 5e-9


def timeline(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def steps(time, levels):
    """A waveform holding each (start, value) level from its start on."""
    values = np.zeros_like(time)
    for start, level in levels:
        values[time >= start] = level
    return values


def with_change(table, change):
    """The table with bwrun rising to 1.8 V at change."""
    return dict(table, bwrun=np.where(table["time"] >= change, 1.8, 0.0))


WAKE = {"freq": FREQ, "nchop": 1, "t_release": 2e-6, "t_final": 60e-6, "t_settle": 20e-6, "vdd": 1.8}


# ------------------------------------------------------------------------------
# numbers and decks
# ------------------------------------------------------------------------------

def test_spice_numbers():
    assert readings.number("2.5u") == pytest.approx(2.5e-6)
    assert readings.number("1meg") == pytest.approx(1e6)
    assert readings.number("5p") == pytest.approx(5e-12)
    assert readings.number("-3.3") == pytest.approx(-3.3)
    with pytest.raises(readings.BadInput):
        readings.number("fast")


def test_deck_params(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param freq=1meg t_zero=80u\n.param cin=5p tag={cin*2}\n")
    params = readings.deck_params(deck)
    assert params["freq"] == pytest.approx(1e6)
    assert params["t_zero"] == pytest.approx(80e-6)
    assert "tag" not in params
    with pytest.raises(readings.BadInput, match="t_ref"):
        readings.need(params, "freq", "t_ref")


# ------------------------------------------------------------------------------
# lock-in measures
# ------------------------------------------------------------------------------

def test_period_mean_rejects_the_ripple():
    time = timeline(20e-6)
    values = 0.3 + 0.5 * np.cos(2 * math.pi * FREQ * time) + 0.2 * np.sin(4 * math.pi * FREQ * time)
    assert readings.period_mean(time, values, FREQ, 3e-6, 13.7e-6) == pytest.approx(0.3, abs=1e-6)


def test_fundamental_is_the_peak_phasor():
    time = timeline(20e-6)
    values = 0.9 + 0.2 * np.cos(2 * math.pi * FREQ * time + 0.3) + 0.05 * np.cos(6 * math.pi * FREQ * time)
    phasor = readings.fundamental(time, values, FREQ, 2e-6, 12e-6)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-4)
    assert cmath_phase(phasor) == pytest.approx(0.3, abs=1e-3)


def cmath_phase(value):
    return math.atan2(value.imag, value.real)


def test_window_outside_the_run_fails():
    time = timeline(10e-6)
    with pytest.raises(readings.BadInput, match="outside"):
        readings.period_mean(time, np.zeros_like(time), FREQ, 5e-6, 20e-6)
    with pytest.raises(readings.BadInput, match="no whole period"):
        readings.period_mean(time, np.zeros_like(time), FREQ, 5e-6, 5.5e-6)


def test_calibration_keeps_its_order():
    zero, reference, sample = complex(0.01, 0.02), complex(0.01, 0.12), complex(0.01, 0.22)
    assert readings.calibrate(zero, reference, sample) == pytest.approx(2)
    assert readings.calibrate(zero, sample, reference) == pytest.approx(0.5)
    with pytest.raises(readings.BadInput):
        readings.calibrate(zero, zero, sample)


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------

def test_settling_of_a_first_order_step():
    time = timeline(120e-6)
    tau = 8e-6
    values = 0.4 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / tau)) + 0.1 * np.cos(2 * math.pi * FREQ * time)
    stamps, means = readings.period_series(time, values, FREQ, 10e-6)
    wake, overshoot = readings.settling(stamps, means, 10e-6, 0.4)
    assert wake == pytest.approx(tau * math.log(100), abs=1.5e-6)
    assert overshoot == 0


@pytest.mark.parametrize("first, second", [(0.06, 0.02), (0.02, 0.06)])
def test_overshoot_takes_the_larger_excursion(first, second):
    time = timeline(100e-6)
    values = steps(time, [(10e-6, 1.0 + first), (20e-6, 1.0), (30e-6, 1.0 + second), (40e-6, 1.0)])
    stamps, means = readings.period_series(time, values, FREQ, 5e-6)
    wake, overshoot = readings.settling(stamps, means, 5e-6, 1.0)
    assert overshoot == pytest.approx(100 * max(first, second), rel=1e-3)
    assert wake == pytest.approx(35e-6, abs=1e-9)


def test_negative_final_value():
    time = timeline(60e-6)
    values = steps(time, [(10e-6, -0.53), (20e-6, -0.5)])
    stamps, means = readings.period_series(time, values, FREQ, 0)
    wake, overshoot = readings.settling(stamps, means, 0, -0.5)
    assert overshoot == pytest.approx(6, rel=1e-3)
    assert wake == pytest.approx(20e-6, abs=1e-9)


def test_unsettled_series_fails():
    time = timeline(30e-6)
    stamps, means = readings.period_series(time, time * 1e4, FREQ, 0)
    with pytest.raises(readings.BadInput, match="still outside"):
        readings.settling(stamps, means, 0, 0.2)


# ------------------------------------------------------------------------------
# whole benches from files
# ------------------------------------------------------------------------------

PARAMS = {"freq": FREQ, "nchop": 1, "t_zero": 10e-6, "t_ref": 30e-6, "t_test": 50e-6, "t_avg": 10e-6, "vdd": 1.8}


def recovery_table(vi_test, vr_test):
    time = timeline(62e-6)
    ripple = 0.05 * np.cos(4 * math.pi * FREQ * time)
    vi = steps(time, [(0, 0.01), (25e-6, 0.11), (45e-6, vi_test)]) + ripple
    vr = steps(time, [(0, -0.02), (45e-6, vr_test)])
    fbp = 1.2 - 0.2 * np.cos(2 * math.pi * FREQ * time)
    return {"time": time, "vi_p": 0.9 + vi / 2, "vi_n": 0.9 - vi / 2, "vr_p": 0.9 + vr / 2, "vr_n": 0.9 - vr / 2,
            "fbp": fbp, "isupply": np.full_like(time, -2e-3)}


def test_recovery_known_answer():
    found = readings.recovery(recovery_table(0.214, -0.016), PARAMS)
    assert found["cap_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert found["real_ratio_pct"] == pytest.approx(100 * 0.004 / 0.204, abs=1e-3)
    assert found["vfb_mv"] == pytest.approx(200, rel=1e-4)
    assert found["power_mw"] == pytest.approx(3.6, rel=1e-6)


def test_recovery_signs():
    found = readings.recovery(recovery_table(0.206, -0.024), PARAMS)
    assert found["cap_error_pct"] == pytest.approx(-2.0, abs=1e-3)
    assert found["real_ratio_pct"] < 0


def test_figures_from_files(tmp_path):
    write_table(tmp_path / "recovery.dat", recovery_table(0.21, -0.02))
    found = readings.recovery(readings.read_table(tmp_path / "recovery.dat"), PARAMS)
    assert found["cap_error_pct"] == pytest.approx(0, abs=1e-3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(readings.BadInput, match="no waveform"):
        readings.read_table(tmp_path / "absent.dat")
    path = tmp_path / "garbled.dat"
    path.write_text("time vi_p\n0 1\n1e-9 nan\n")
    with pytest.raises(readings.BadInput, match="not finite"):
        readings.read_table(path)
    path.write_text("time vi_p\n0 1\n1e-9 2 3\n")
    with pytest.raises(readings.BadInput, match="columns"):
        readings.read_table(path)
    path.write_text("time vi_p\n0 1\n1e-9 x\n")
    with pytest.raises(readings.BadInput, match="unreadable"):
        readings.read_table(path)
    table = recovery_table(0.21, -0.02)
    del table["fbp"]
    with pytest.raises(readings.BadInput, match="no vector fbp"):
        readings.recovery(table, PARAMS)


def test_main_fails_without_data(tmp_path, capsys):
    assert readings.main(["readings.py", "recovery", str(tmp_path)]) == 1
    assert "no waveform" in capsys.readouterr().err
    assert readings.main(["readings.py", "nosuchbench", str(tmp_path)]) == 1


def test_overrange_ratio():
    time = timeline(62e-6)
    vi = steps(time, [(0, 0.02), (25e-6, 0.52), (45e-6, 0.72)])
    vr = np.zeros_like(time)
    table = {"time": time, "vi_p": vi / 2, "vi_n": -vi / 2, "vr_p": vr, "vr_n": vr,
             "fbp": 1.2 - 0.25 * np.cos(2 * math.pi * FREQ * time + 0.1)}
    found = readings.overrange(table, {"freq": FREQ, "nchop": 1, "t_zero": 10e-6, "t_full": 30e-6, "t_double": 50e-6, "t_avg": 10e-6})
    assert found["clip_ratio"] == pytest.approx(0.7 / 0.5, rel=1e-6)
    assert found["fs_vfb_mv"] == pytest.approx(250, rel=1e-4)


def test_release_follows_the_lo_phase():
    time = timeline(80e-6)
    release = 2e-6 + 90 / 360 / FREQ
    values = 0.4 * (1 - np.exp(-np.clip(time - release, 0, None) / 5e-6))
    table = with_change({"time": time, "vi_p": values / 2, "vi_n": -values / 2, "vr_p": 0 * time, "vr_n": 0 * time}, 30e-6)
    found = readings.wakeup(table, WAKE | {"lo_phase": 90})
    assert found["wake_us"] == pytest.approx(5 * math.log(100), abs=1.0)
    assert found["vi_final_mv"] == pytest.approx(400, rel=1e-3)
    assert found["change_us"] == pytest.approx(30 - 2.25, abs=0.01)


def test_conductance_ratio_and_both_wake_times():
    time = timeline(120e-6)
    release = 2e-6
    rise_i = 1 - np.exp(-np.clip(time - release, 0, None) / 4e-6)
    rise_r = 1 - np.exp(-np.clip(time - release, 0, None) / 8e-6)
    on = time < 80e-6
    vi = 0.01 + 0.1 * rise_i * on
    vr = -0.02 + 0.1005 * rise_r * on
    table = with_change({"time": time, "vi_p": vi / 2, "vi_n": -vi / 2, "vr_p": vr / 2, "vr_n": -vr / 2}, 30e-6)
    params = WAKE | {"t_release": release, "t_mute": 80e-6, "t_zero": 105e-6, "t_avg": 10e-6}
    found = readings.conductance(table, params)
    assert found["g_ratio"] == pytest.approx(1.005, rel=1e-3)
    assert found["vi_mv"] == pytest.approx(100, rel=1e-3)
    assert found["wake_r_us"] > found["wake_us"]
    swapped = dict(table, vr_p=-table["vr_p"], vr_n=-table["vr_n"])
    assert readings.conductance(swapped, params)["g_ratio"] < -0.9


def test_reference_added_to_a_sample():
    time = timeline(80e-6)
    vi = steps(time, [(0, 0.01), (17e-6, 0.21), (37e-6, 0.31), (57e-6, 0.212)])
    table = {"time": time, "vi_p": vi / 2, "vi_n": -vi / 2, "vr_p": 0 * time, "vr_n": 0 * time}
    params = {"freq": FREQ, "nchop": 1, "t_zero": 5e-6, "t_sample": 25e-6, "t_sum": 45e-6, "t_again": 65e-6, "t_avg": 10e-6}
    found = readings.refsample(table, params)
    assert found["sum_ratio"] == pytest.approx(1.5, rel=1e-6)
    assert found["release_shift_pct"] == pytest.approx(1.0, rel=1e-6)


def test_run_deck_parameters_take_effect(tmp_path):
    time = timeline(80e-6)
    release = 2e-6 + 0.25e-6
    values = 0.4 * (1 - np.exp(-np.clip(time - release, 0, None) / 5e-6))
    write_table(tmp_path / "wakeup.dat", with_change({"time": time, "vi_p": values / 2, "vi_n": -values / 2,
                                                      "vr_p": 0 * time, "vr_n": 0 * time}, 30e-6))
    (tmp_path / "run.sp").write_text("* run\n.param t_final=60u t_settle=20u\n.param lo_phase=90 nchop=1\n")
    found = readings.figures("wakeup", tmp_path)
    assert found["vi_final_mv"] == pytest.approx(400, rel=1e-3)
    assert found["wake_us"] == pytest.approx(5 * math.log(100), abs=1.0)


def test_time_constant_of_an_exponential():
    stamps = np.arange(1, 41) * 1e-6
    tau = 3e-6
    means = 0.2 * (1 - np.exp(-stamps / tau))
    assert abs(readings.time_constant(stamps, means, 0.2) - tau) < 0.05 * tau


def test_time_constant_from_above():
    stamps = np.arange(1, 41) * 1e-6
    tau = 6e-6
    means = -0.1 * (1 + 2 * np.exp(-stamps / tau))
    assert abs(readings.time_constant(stamps, means, -0.1) - tau) < 0.05 * tau


def test_time_constant_needs_settling():
    stamps = np.arange(1, 11) * 1e-6
    means = 0.2 * (1 - np.exp(-stamps / 50e-6))
    with pytest.raises(readings.BadInput):
        readings.time_constant(stamps, means, 0.2)


# ------------------------------------------------------------------------------
# chop periods
# ------------------------------------------------------------------------------

def chop_ripple(time, count, amplitude):
    """A square wave at FREQ / count, zero mean over each chop period."""
    return amplitude * np.sign(np.sin(2 * math.pi * FREQ / count * time + 0.1))


def test_sliding_means_remove_the_chop_ripple():
    time = timeline(160e-6)
    tau, window = 8e-6, 10e-6
    release = 10e-6
    rise = 0.4 * (1 - np.exp(-np.clip(time - release, 0, None) / tau))
    stamps, means = readings.period_series(time, rise + chop_ripple(time, 10, 0.02), FREQ, release, 10)
    assert stamps[0] == pytest.approx(release + window)
    assert stamps[1] - stamps[0] == pytest.approx(1 / FREQ)
    wake, overshoot = readings.settling(stamps, means, release, 0.4)
    # the window mean of the exponential is 1% off at tau ln(100 tau (e^(W/tau) - 1) / W)
    expected = tau * math.log(100 * tau * (math.exp(window / tau) - 1) / window)
    assert wake == pytest.approx(expected, abs=1.1e-6)
    assert overshoot == 0
    # one LO period of averaging leaves the ripple in, 5% of final
    stamps, means = readings.period_series(time, rise + chop_ripple(time, 10, 0.02), FREQ, release)
    with pytest.raises(readings.BadInput, match="still outside"):
        readings.settling(stamps, means, release, 0.4)


def test_wakeup_averages_over_chop_periods():
    time = timeline(200e-6)
    release = 2e-6
    values = 0.4 * (1 - np.exp(-np.clip(time - release, 0, None) / 5e-6)) + chop_ripple(time, 10, 0.03)
    table = with_change({"time": time, "vi_p": values / 2, "vi_n": -values / 2, "vr_p": 0 * time, "vr_n": 0 * time}, 60e-6)
    params = WAKE | {"t_release": release, "t_final": 100e-6}
    found = readings.wakeup(table, params | {"nchop": 10})
    assert found["vi_final_mv"] == pytest.approx(400, rel=1e-4)
    assert found["wake_us"] == pytest.approx(5 * math.log(100 * 5 * (math.exp(2) - 1) / 10), abs=1.1)
    assert found["tau_us"] == pytest.approx(5, rel=0.05)
    with pytest.raises(readings.BadInput, match="still outside"):
        readings.wakeup(table, params | {"nchop": 1})


def test_recovery_reads_whole_chop_periods():
    table = recovery_table(0.214, -0.016)
    time = table["time"]
    ripple = chop_ripple(time, 10, 0.05)
    table = dict(table, vi_p=table["vi_p"] + ripple / 2, vi_n=table["vi_n"] - ripple / 2,
                 fbp=table["fbp"] + 0.05 * np.cos(2 * math.pi * 1.1 * FREQ * time))
    found = readings.recovery(table, PARAMS | {"nchop": 10})
    assert found["cap_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert found["vfb_mv"] == pytest.approx(200, rel=1e-4)


@pytest.mark.parametrize("count", [None, 0, 2.5])
def test_missing_or_broken_chop_count_fails(count):
    params = dict(PARAMS)
    del params["nchop"]
    if count is not None:
        params["nchop"] = count
    with pytest.raises(readings.BadInput, match="nchop"):
        readings.recovery(recovery_table(0.214, -0.016), params)


# ------------------------------------------------------------------------------
# bandwidth
# ------------------------------------------------------------------------------

BANDWIDTH = {"freq": FREQ, "nchop": 10, "t_release": 2e-6, "t_edge": 60e-6, "vdd": 1.8}


def bandwidth_table(tau, reading=0.08, change=30e-6, shift=0.0, stop=160e-6, ramp=15e-6):
    """V_I with a chop ripple, a shift that grows linearly over the ramp from
    bwstart to bwrun, and the reading falling away exponentially from
    t_edge."""
    time = np.arange(0, stop + 10e-9, 10e-9)
    edge = BANDWIDTH["t_edge"]
    chop = 0.002 * np.sign(np.sin(2 * math.pi * FREQ / 10 * time + 0.1))
    settle = np.where(time >= edge, reading * np.exp(-(time - edge) / tau), reading)
    start = change - ramp
    vi = 0.01 + chop + settle + shift * np.clip((time - start) / ramp, 0, 1)
    return {"time": time, "vi_p": vi / 2, "vi_n": -vi / 2, "vr_p": 0 * time, "vr_n": 0 * time,
            "bwstart": np.where(time >= start, 1.8, 0.0), "bwrun": np.where(time >= change, 1.8, 0.0)}


@pytest.mark.parametrize("fstar", [12e3, 20e3, 30e3])
def test_bandwidth_known_answer(fstar):
    found = readings.bandwidth(bandwidth_table(1 / (2 * math.pi * fstar)), BANDWIDTH)
    assert found["fstar_khz"] == pytest.approx(fstar / 1e3, rel=0.03)
    assert found["reference_mv"] == pytest.approx(80, rel=0.01)
    assert found["change_us"] == pytest.approx(28, abs=0.02)
    assert found["ramp_us"] == pytest.approx(15, abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_bandwidth_shift_at_the_setting_change(sign):
    found = readings.bandwidth(bandwidth_table(8e-6, shift=sign * 0.0008), BANDWIDTH)
    assert found["shift_i_pct"] == pytest.approx(sign * 1.0, abs=0.01)
    assert found["shift_r_pct"] == pytest.approx(0.0, abs=1e-9)


def test_bandwidth_of_a_negative_reading():
    found = readings.bandwidth(bandwidth_table(8e-6, reading=-0.05, shift=0.0005), BANDWIDTH)
    assert found["fstar_khz"] == pytest.approx(1e-3 / (2 * math.pi * 8e-6), rel=0.03)
    assert found["reference_mv"] == pytest.approx(-50, rel=0.01)
    assert found["shift_i_pct"] == pytest.approx(-1.0, abs=0.01)


def refuses_without_bwrun(measure, table, params):
    """The measure fails where bwrun never rises and where the file has no bwrun."""
    table = dict(table, bwrun=0 * table["time"])
    with pytest.raises(readings.BadInput, match="never rises"):
        measure(table, params)
    del table["bwrun"]
    with pytest.raises(readings.BadInput, match="bwrun"):
        measure(table, params)


def test_bandwidth_needs_the_change_before_the_step():
    with pytest.raises(readings.BadInput, match="two chop periods"):
        readings.bandwidth(bandwidth_table(8e-6, change=50e-6), BANDWIDTH)
    refuses_without_bwrun(readings.bandwidth, bandwidth_table(8e-6), BANDWIDTH)


def test_bandwidth_ramp_in_order():
    table = bandwidth_table(8e-6)
    table["bwstart"], table["bwrun"] = table["bwrun"], table["bwstart"]
    with pytest.raises(readings.BadInput, match="before it starts"):
        readings.bandwidth(table, BANDWIDTH)
    del table["bwstart"]
    with pytest.raises(readings.BadInput, match="bwstart"):
        readings.bandwidth(table, BANDWIDTH)


# ------------------------------------------------------------------------------
# wake-up through the setting change
# ------------------------------------------------------------------------------

def kicked_table(kick_i, kick_r, change=40e-6, stop=110e-6):
    """V_I settled at 0.2 V with 5 us from a release at 2 us, and at the
    setting change a step of kick_i on V_I and kick_r on V_R (fractions of
    V_I) that decays with 8 us, under a chop ripple of 10 LO periods."""
    time = timeline(stop)
    rise = 0.2 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / 5e-6))
    decay = np.where(time >= change, np.exp(-np.clip(time - change, 0, None) / 8e-6), 0.0)
    vi = rise + 0.2 * kick_i * decay + chop_ripple(time, 10, 0.004)
    vr = 0.002 + 0.2 * kick_r * decay
    return with_change({"time": time, "vi_p": vi / 2, "vi_n": -vi / 2, "vr_p": vr / 2, "vr_n": -vr / 2}, change)


KICKED = WAKE | {"nchop": 10, "t_final": 100e-6}


def kick_wake(kick):
    """Release to the end of the last chop-period mean more than 1% off, for a
    kick decaying with 8 us from the change at 40 us: the window mean from t
    to t + 10 us is kick 0.8 e^-(t - 40 us)/8 us (1 - e^-1.25)."""
    return 40e-6 - 2e-6 + 10e-6 + 8e-6 * math.log(100 * kick * 0.8 * (1 - math.exp(-1.25)))


@pytest.mark.parametrize("kick", [0.04, -0.04])
def test_wakeup_counts_the_kick_at_the_setting_change(kick):
    found = readings.wakeup(kicked_table(kick, 0.0), KICKED)
    assert found["wake_us"] == pytest.approx(1e6 * kick_wake(abs(kick)), abs=1.1)
    assert found["wake_i_us"] == pytest.approx(found["wake_us"], abs=1e-9)
    assert found["change_us"] == pytest.approx(38, abs=0.01)


@pytest.mark.parametrize("kick_i, kick_r", [(0.04, 0.0), (0.0, 0.04), (0.02, 0.04), (0.04, 0.02)])
def test_wakeup_takes_the_reading_as_a_vector(kick_i, kick_r):
    found = readings.wakeup(kicked_table(kick_i, kick_r), KICKED)
    assert found["wake_us"] == pytest.approx(1e6 * kick_wake(math.hypot(kick_i, kick_r)), abs=1.1)
    if kick_i == 0:
        assert found["wake_i_us"] < 30


def test_wakeup_without_a_kick_ends_before_the_change():
    found = readings.wakeup(kicked_table(0.0, 0.0), KICKED)
    assert found["wake_us"] < 30
    assert found["vi_final_mv"] == pytest.approx(200, rel=1e-3)


def test_wakeup_needs_the_setting_change_before_the_final_value():
    with pytest.raises(readings.BadInput, match="less than"):
        readings.wakeup(kicked_table(0.01, 0.0, change=85e-6), KICKED)
    refuses_without_bwrun(readings.wakeup, kicked_table(0.01, 0.0), KICKED)
    with pytest.raises(readings.BadInput, match="t_settle"):
        readings.wakeup(kicked_table(0.01, 0.0), {key: value for key, value in KICKED.items() if key != "t_settle"})
