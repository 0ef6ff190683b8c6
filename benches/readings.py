#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# readings.py   Lock-in readings and settling from bench waveforms
# ------------------------------------------------------------------------------
"""Figures of the whole-loop benches, from the waveforms that each deck writes.

Usage: python3 benches/readings.py BENCH [FOLDER]

The deck benches/BENCH.sp writes BENCH.dat (wrdata with wr_singlescale and
wr_vecnames) into its run folder, which is FOLDER or $SIGNOFF_DIR. Window times
and the excitation frequency are read from the deck's .param lines, so the deck
is the one place where the timeline is set. Under signoff the run folder also
holds run.sp, whose later .param lines (corner, row conditions) take effect.
"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BadInput(Exception):
    """A waveform file or deck that can't give a figure."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def number(text):
    """A SPICE number such as 2.5u or 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BadInput(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def deck_params(path):
    """The plain numeric .param values of a deck, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no deck {path}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)(?=\s|$)", line[6:]):
            try:
                found[name.lower()] = number(value)
            except BadInput:
                pass
    return found


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise BadInput(f"the deck sets no .param {', '.join(missing)}")
    return [params[name] for name in names]


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise BadInput(f"{path}: no header of vector names")
    rows = []
    for number_, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise BadInput(f"{path}:{number_}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BadInput(f"{path}:{number_}: unreadable line") from None
    if len(rows) < 2:
        raise BadInput(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise BadInput(f"{path}: time does not rise")
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: a sample is not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise BadInput(f"no vector {name}; the file has {', '.join(sorted(table))}")
    return table[name]


# ------------------------------------------------------------------------------
# Lock-in measures
# ------------------------------------------------------------------------------

def whole_periods(time, frequency, start, stop):
    """The longest window of whole periods that starts at start and ends by stop."""
    count = math.floor((stop - start) * frequency + 1e-6)
    if count < 1:
        raise BadInput(f"the window {start:g} to {stop:g} s holds no whole period")
    end = start + count / frequency
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise BadInput(f"the window {start:g} to {end:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return start, end


def _window(time, values, start, end):
    """Samples of the window, with its ends interpolated."""
    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, values)
    return np.concatenate(([start], time[inside], [end])), np.concatenate(([ends[0]], values[inside], [ends[1]]))


def period_mean(time, values, frequency, start, stop):
    """Mean over the whole periods of the window."""
    start, end = whole_periods(time, frequency, start, stop)
    t, y = _window(time, values, start, end)
    return np.trapezoid(y, t) / (end - start)


def fundamental(time, values, frequency, start, stop, window=None):
    """Peak phasor of the component at frequency, against cos(2 pi f t), over
    whole periods of window (default frequency)."""
    start, end = whole_periods(time, window or frequency, start, stop)
    t, y = _window(time, values, start, end)
    phase = 2 * math.pi * frequency * t
    real = np.trapezoid(y * np.cos(phase), t)
    imaginary = -np.trapezoid(y * np.sin(phase), t)
    return 2 * complex(real, imaginary) / (end - start)


def calibrate(zero, reference, sample):
    """X = (R_x - R_0) / (R_ref - R_0), each reading R = V_R + j V_I."""
    if abs(reference - zero) == 0:
        raise BadInput("the reference reading equals the zero reading")
    return (sample - zero) / (reference - zero)


def period_series(time, values, frequency, start, span=1):
    """Means over a window of span whole periods that slides by one period
    from start, each stamped at its window's end."""
    count = math.floor((time[-1] - start) * frequency + 1e-6)
    if count < span + 1:
        raise BadInput(f"fewer than {span + 1} whole periods after the release")
    edges = start + np.arange(count + 1) / frequency
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at_edges = np.interp(edges, time, integral)
    return edges[span:], (at_edges[span:] - at_edges[:-span]) * frequency / span


def settling(stamps, means, release, final, band=0.01):
    """Time from release to the end of the last period outside band of final, and the overshoot in percent.

    Overshoot is the largest excursion beyond final, away from where the series
    started, in percent of final; 0 when the series never passes final.
    """
    if final == 0:
        raise BadInput("the final value is zero, so a relative band means nothing")
    settled = last_outside(stamps, np.abs(means - final) > band * abs(final), release)
    sign = 1.0 if final > 0 else -1.0
    beyond = np.max(sign * (means - final)) / abs(final)
    return settled, max(0.0, 100.0 * beyond)


def last_outside(stamps, outside, release):
    """Time from release to the end of the last period flagged outside the band."""
    if outside[-1]:
        raise BadInput("the series is still outside the band at the end of the run")
    last = np.nonzero(outside)[0]
    return (stamps[last[-1]] if len(last) else release) - release


def time_constant(stamps, means, final, upper=0.2, lower=0.02):
    """Loop time constant from the settling of the period means.

    The time between the last crossings of upper and lower (fractions of
    final) is ln(upper / lower) time constants, with each crossing
    interpolated on the logarithm of the error.
    """
    if final == 0:
        raise BadInput("the final value is zero, so a relative error means nothing")
    error = np.abs(means - final) / abs(final)

    def crossing(level):
        above = np.nonzero(error >= level)[0]
        if len(above) == 0:
            raise BadInput(f"the series never leaves the {100 * level:g}% band")
        last = above[-1]
        if last + 1 >= len(error):
            raise BadInput(f"the series does not settle inside the {100 * level:g}% band")
        low, high = np.log(error[last + 1]), np.log(error[last])
        fraction = (high - np.log(level)) / (high - low) if high != low else 0.0
        return stamps[last] + fraction * (stamps[last + 1] - stamps[last])

    span = crossing(lower) - crossing(upper)
    if span <= 0:
        raise BadInput("the error does not fall between the two bands")
    return span / math.log(upper / lower)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def chop_periods(params):
    """LO frequency and the chop count nchop: readings average over whole
    chop periods, nchop LO periods each, whether the chop runs or is held."""
    frequency, count = need(params, "freq", "nchop")
    if count < 1 or count != round(count):
        raise BadInput(f"nchop must be a whole number of LO periods, not {count:g}")
    return frequency, int(count)


def reading(table, frequency, start, stop):
    """R = V_R + j V_I, differential outputs averaged over whole periods of frequency."""
    time = column(table, "time")
    vr = column(table, "vr_p") - column(table, "vr_n")
    vi = column(table, "vi_p") - column(table, "vi_n")
    return complex(period_mean(time, vr, frequency, start, stop), period_mean(time, vi, frequency, start, stop))


def recovery(table, params):
    """Calibrated recovery of two reference units through the zero, reference and test readings."""
    frequency, count = chop_periods(params)
    zero, reference, sample, average, vdd = need(params, "t_zero", "t_ref", "t_test", "t_avg", "vdd")
    time = column(table, "time")
    chop = frequency / count
    readings = [reading(table, chop, start, start + average) for start in (zero, reference, sample)]
    x = calibrate(*readings)
    shift = readings[2] - readings[0]
    if shift.imag == 0:
        raise BadInput("the test reading has no imaginary part over the zero reading")
    feedback = fundamental(time, column(table, "fbp"), frequency, sample, sample + average, chop)
    current = period_mean(time, column(table, "isupply"), chop, sample, sample + average)
    return {
        "cap_error_pct": 100 * (x.real - 2) / 2,
        "real_ratio_pct": 100 * shift.real / shift.imag,
        "vfb_mv": 1e3 * abs(feedback),
        "power_mw": 1e3 * vdd * abs(current),
        "vi_zero_mv": 1e3 * readings[0].imag,
        "vi_ref_mv": 1e3 * readings[1].imag,
        "vi_test_mv": 1e3 * readings[2].imag,
        "vr_test_mv": 1e3 * readings[2].real,
    }


def overrange(table, params):
    """Feedback swing at full scale, and the reading at twice full scale over the one at full scale."""
    frequency, count = chop_periods(params)
    zero, full, double, average = need(params, "t_zero", "t_full", "t_double", "t_avg")
    time = column(table, "time")
    chop = frequency / count
    zero_reading, full_reading, double_reading = (reading(table, chop, start, start + average) for start in (zero, full, double))
    full_shift = full_reading - zero_reading
    if full_shift.imag == 0:
        raise BadInput("the full-scale reading has no imaginary part over the zero reading")
    feedback = fundamental(time, column(table, "fbp"), frequency, full, full + average, chop)
    return {
        "fs_vfb_mv": 1e3 * abs(feedback),
        "clip_ratio": (double_reading - zero_reading).imag / full_shift.imag,
        "vi_full_mv": 1e3 * full_shift.imag,
        "vi_double_mv": 1e3 * (double_reading - zero_reading).imag,
    }


def _release(params, frequency):
    """pd release: t_release, delayed by lo_phase degrees of the LO where the row sets it."""
    return need(params, "t_release")[0] + params.get("lo_phase", 0.0) / 360 / frequency


def _series(time, values, frequency, count, release, end):
    """Means over one chop period, sliding by one LO period, from release up to end."""
    keep = time <= end * (1 + 1e-12)
    return period_series(time[keep], values[keep], frequency, release, count)


def _settled(time, values, frequency, count, release, final_from, end):
    """Final value over [final_from, end], and the settling time and overshoot of the sliding means."""
    final = period_mean(time, values, frequency / count, final_from, end)
    stamps, means = _series(time, values, frequency, count, release, end)
    return (final, *settling(stamps, means, release, final))


def setting_change(table, params, release, final_from):
    """Time at which bwrun rises after the release, which must come t_settle or
    more before the final window."""
    settle, vdd = need(params, "t_settle", "vdd")
    change = rising_edge(column(table, "time"), column(table, "bwrun"), release, vdd / 2)
    if change + settle > final_from:
        raise BadInput(f"the setting changes at {change:g} s, less than {settle:g} s before the final window at {final_from:g} s")
    return change


def wakeup(table, params):
    """Release of pd to the reading R = V_R + j V_I, averaged over a chop
    period, within 1% of final; V_I's own settling time, overshoot and time
    constant; and the setting change after the release."""
    frequency, count = chop_periods(params)
    (final_from,) = need(params, "t_final")
    release = _release(params, frequency)
    time = column(table, "time")
    end = params.get("t_mute", time[-1])
    change = setting_change(table, params, release, final_from)
    vi = column(table, "vi_p") - column(table, "vi_n")
    vr = column(table, "vr_p") - column(table, "vr_n")
    chop = frequency / count
    final_i = period_mean(time, vi, chop, final_from, end)
    final_r = period_mean(time, vr, chop, final_from, end)
    stamps, means_i = _series(time, vi, frequency, count, release, end)
    _, means_r = _series(time, vr, frequency, count, release, end)
    wake_i, overshoot_i = settling(stamps, means_i, release, final_i)
    final = complex(final_r, final_i)
    wake = last_outside(stamps, np.abs(means_r + 1j * means_i - final) > 0.01 * abs(final), release)
    tau = time_constant(stamps, means_i, final_i)
    figures = {"wake_us": 1e6 * wake, "wake_i_us": 1e6 * wake_i, "overshoot_pct": overshoot_i,
               "vi_final_mv": 1e3 * final_i, "vr_final_mv": 1e3 * final_r, "change_us": 1e6 * (change - release),
               "tau_us": 1e6 * tau, "fstar_khz": 1e-3 / (2 * math.pi * tau)}
    return figures


def conductance(table, params):
    """Wake-up of both outputs with a lossy sample, and V_R over V_I after zero subtraction."""
    frequency, count = chop_periods(params)
    zero, average = need(params, "t_zero", "t_avg")
    time = column(table, "time")
    release = _release(params, frequency)
    final_from, end = need(params, "t_final", "t_mute")
    vr = column(table, "vr_p") - column(table, "vr_n")
    figures = wakeup(table, params)
    final_r, wake_r, _ = _settled(time, vr, frequency, count, release, final_from, end)
    zero_reading = reading(table, frequency / count, zero, zero + average)
    shift = complex(final_r, figures["vi_final_mv"] / 1e3) - zero_reading
    if shift.imag == 0:
        raise BadInput("the settled reading has no imaginary part over the zero reading")
    figures.update({"wake_r_us": 1e6 * wake_r, "g_ratio": shift.real / shift.imag,
                    "vi_mv": 1e3 * shift.imag, "vr_mv": 1e3 * shift.real})
    return figures


def refsample(table, params):
    """The reference added to 200 fF, over 200 fF alone, and the 200 fF reading after the reference is released."""
    frequency, count = chop_periods(params)
    zero, sample, both, again, average = need(params, "t_zero", "t_sample", "t_sum", "t_again", "t_avg")
    zero_reading, sample_reading, sum_reading, again_reading = (
        reading(table, frequency / count, start, start + average) for start in (zero, sample, both, again))
    shift = sample_reading - zero_reading
    if shift.imag == 0:
        raise BadInput("the sample reading has no imaginary part over the zero reading")
    return {"sum_ratio": (sum_reading - zero_reading).imag / shift.imag,
            "release_shift_pct": 100 * (again_reading - sample_reading).imag / shift.imag}


def rising_edge(time, values, after, level):
    """First time after a given time at which values rise through level."""
    keep = time > after
    t, y = time[keep], values[keep]
    above = y >= level
    if len(y) == 0 or above[0]:
        raise BadInput(f"the signal is not below {level:g} after {after:g} s")
    rises = np.nonzero(above)[0]
    if len(rises) == 0:
        raise BadInput(f"the signal never rises through {level:g} after {after:g} s")
    k = rises[0]
    return float(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))


def bandwidth(table, params):
    """f* from the settling of V_I after the reference is switched off in the
    selected setting, and the shift of V_I and V_R across the ramp from the
    fast setting (bwstart to bwrun) with the reference on, in percent of the
    reference reading."""
    frequency, count = chop_periods(params)
    release, edge, vdd = need(params, "t_release", "t_edge", "vdd")
    time = column(table, "time")
    vi = column(table, "vi_p") - column(table, "vi_n")
    vr = column(table, "vr_p") - column(table, "vr_n")
    period = count / frequency
    start = rising_edge(time, column(table, "bwstart"), release, vdd / 2)
    change = rising_edge(time, column(table, "bwrun"), release, vdd / 2)
    if change < start:
        raise BadInput(f"the ramp ends at {change:g} s, before it starts at {start:g} s")
    if change + 2 * period > edge:
        raise BadInput(f"the setting changes at {change:g} s, less than two chop periods before the step at {edge:g} s")

    before = period_mean(time, vi, 1 / period, edge - period, edge)
    final = period_mean(time, vi, 1 / period, time[-1] - 2 * period, time[-1])
    step = final - before
    if step == 0:
        raise BadInput("the reference step leaves V_I where it was")
    stamps, means = _series(time, vi, frequency, count, edge, time[-1])
    tau = time_constant(stamps, means - before, step)

    def shift(values):
        return period_mean(time, values, 1 / period, change, change + period) - \
            period_mean(time, values, 1 / period, start - period, start)

    # the reference reading is V_I with the reference on less V_I with it off
    return {"fstar_khz": 1e-3 / (2 * math.pi * tau), "tau_us": 1e6 * tau, "change_us": 1e6 * (change - release),
            "ramp_us": 1e6 * (change - start), "reference_mv": -1e3 * step,
            "shift_i_pct": -100 * shift(vi) / step, "shift_r_pct": -100 * shift(vr) / step}


BENCHES = {"bandwidth": bandwidth, "recovery": recovery, "overrange": overrange, "wakeup": wakeup, "conductance": conductance, "refsample": refsample}


def figures(bench, folder):
    if bench not in BENCHES:
        raise BadInput(f"no measure for bench {bench!r}; known: {', '.join(BENCHES)}")
    params = deck_params(HERE / f"{bench}.sp")
    # The deck that signoff ran carries the corner's and the row's .param lines last.
    if (Path(folder) / "run.sp").is_file():
        params |= deck_params(Path(folder) / "run.sp")
    return BENCHES[bench](read_table(Path(folder) / f"{bench}.dat"), params)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(argv[1], folder)
    except BadInput as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
