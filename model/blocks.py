# ------------------------------------------------------------------------------
# blocks.py   Block figures for the loop model, from the block decks
# ------------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import numpy as np

from .loop import chop_timing
from .spice import BlockError, figures, need, raw_table, run, table

# 200 kHz reaches the lower sideband of a 500 kHz excitation at 1 pF
EXCITATIONS = [0.2e6, 0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6]
HARMONICS = [3, 5]
DOWN_AMPLITUDE = 0.01    # differential input peak of the down-converter runs
UP_LEVEL = 0.15          # up-converter input of the frequency runs, near 200 fF
CURVE = re.compile(r"^curve\s+(\S+(?:\s+\S+){6})\s*$")
CHOP_HARMONICS = 16      # odd multiples of f_ch from 1 to 31, past the V-to-I's pole
CHOP_START = 3e-6        # chopped runs are read over one chop period from here

# CHa, V-to-I and fold devices of the up-converter: their noise enters with
# the signal at the quad tails, so it is referred to the input like the
# signal, and with the chop running it lies between the two swaps
UPCONV_INPUT_SIDE = ("xaps", "xans", "xbps", "xbns", "xapx", "xanx", "xbpx", "xbnx",
                     "xvia", "xvib", "xrdeg", "xtla", "xtlb", "xpda", "xpdb", "xpma", "xpmb",
                     "xsba", "xsbb", "xnda", "xndb", "xnma", "xnmb")
DOWNCONV_QUAD = ("xm_q1", "xm_q2", "xm_q3", "xm_q4")

# R_dc's sections in circuits/dcloop.spice
RDC_SECTIONS = tuple(f"xr{index}" for index in range(1, 21))

# bandwidth settings, bw1 bw0: the specification's, the fast and the slow
# (11 selects the same string as 10)
SETTINGS = ("00", "01", "10")


def integrator_key(setting):
    """Key of a setting's integrator run; the specification's 00 is plain "integrator"."""
    return "integrator" if setting == "00" else f"integrator_{setting}"


def whole_periods(start, frequency, least=2e-6):
    """A window from start of whole LO periods, at least 2 us long."""
    return start, start + max(1, round(least * frequency)) / frequency


def complex_pairs(real, imaginary):
    return [[float(a), float(b)] for a, b in zip(real, imaginary)]


def device_pattern(prefix, instance):
    """A MOSFET's total noise vector, or the body and head parts of a res_high_po."""
    return re.compile(rf"^{prefix}\.\w+\.{instance}\.(\w+)\.\w+$|^{prefix}_r\.{instance}\.(\w+)\.r(?:body|head)$")


def device_powers(vectors, prefix, instance, devices, where):
    """Each listed device's noise power from (name, value) pairs, V rms or V/rtHz."""
    pattern = device_pattern(prefix, instance)
    found = {}
    for name, number in vectors:
        match = pattern.match(name)
        if match:
            device = match[1] or match[2]
            if device in devices:
                found[device] = found.get(device, 0.0) + np.asarray(number, dtype=float)**2
    missing = [device for device in devices if device not in found and device != "xrdeg"]
    if missing:
        raise BlockError(f"{where}: no noise total for {', '.join(missing)}")
    return found


def device_totals(log, prefix, instance, devices, where):
    """Each listed device's integrated noise (V rms) from a noise2 'print all'."""
    lines = (re.match(r"^(\S+)\s*=\s*(\S+)$", line.strip()) for line in log.splitlines())
    vectors = [(match[1], float(match[2])) for match in lines if match]
    return {device: float(power) for device, power in device_powers(vectors, prefix, instance, devices, where).items()}


def chop_density(vectors, chop_frequency, harmonics, where):
    """Input-side density of the up-converter at f_ch and its odd harmonics, in V^2/Hz.

    Each device's output density is referred to the input with the gain at
    f_ch, not at each harmonic, so the V-to-I's pole filters the harmonics of
    its noise as it filters those of the swapped signal.
    """
    frequency = vectors.get("frequency")
    expected = chop_frequency * (2 * np.arange(harmonics) + 1)
    if frequency is None or len(frequency) != harmonics or not np.allclose(frequency, expected, rtol=1e-6):
        raise BlockError(f"{where}: the noise points are not f_ch = {chop_frequency:g} Hz and its odd harmonics")
    if "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise BlockError(f"{where}: no onoise_spectrum or inoise_spectrum")
    gain = vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]
    powers = device_powers(vectors.items(), "onoise", "xupi", UPCONV_INPUT_SIDE, where)
    return (sum(powers.values()) / gain**2).tolist()


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def preamp(folder):
    where, log = run("preamp.sp", folder)
    found = figures(log, "preamp")
    ready, gain = need(found, "ready_v", "a_mag", where="preamp")
    if ready < 1.0:
        raise BlockError(f"preamp: ready is {ready} V at the operating point")

    # R_dc's noise is the model's dcloop line, so it leaves the preamp's
    vectors = raw_table(where / "preamp_noise.raw")
    if "onoise_spectrum" not in vectors:
        raise BlockError("preamp: no onoise_spectrum in preamp_noise.raw")
    sections = device_powers(((name, values[0]) for name, values in vectors.items()), "onoise", "xrdc",
                             RDC_SECTIONS, "preamp")
    en = math.sqrt(vectors["onoise_spectrum"][0]**2 - sum(sections.values())) / gain
    ac = table(where / "preamp_ac.dat")
    return {"freq": ac["frequency"].tolist(),
            "a": complex_pairs(ac["a_re"], ac["a_im"]),
            "beta": complex_pairs(ac["beta_re"], ac["beta_im"]),
            "cin_f": 5e-12, "en_in": en}


def refcap(folder):
    where, _ = run("refcap.sp", folder)
    ac = table(where / "refcap_ac.dat")
    return {"freq": ac["frequency"].tolist(),
            "y_on": complex_pairs(ac["y_on_re"], ac["y_on_im"]),
            "y_off": complex_pairs(ac["y_off_re"], ac["y_off_im"]),
            "y_test": complex_pairs(ac["y_test_re"], ac["y_test_im"])}


def integrator(folder, band=(0.1, 50.0), tag=None, setting="00"):
    """Integrator response and noise in a bandwidth setting, bw1 bw0 as a string."""
    if setting not in SETTINGS:
        raise BlockError(f"integrator: no bandwidth setting {setting!r}")
    bw1, bw0 = (int(bit) for bit in setting)
    params = {"f_low": band[0], "f_high": band[1], "bw1": bw1, "bw0": bw0}
    where, log = run("integrator.sp", folder, params, tag or f"bw{setting}")
    found = figures(log, "integrator")
    offset, noise = need(found, "offset_v", "e_int_rms", where="integrator")
    ac = table(where / "integrator_ac.dat")
    return {"freq": ac["frequency"].tolist(), "h": complex_pairs(ac["h_re"], ac["h_im"]),
            "offset_v": offset, "e_int_rms": noise}


def dcloop_noise(folder):
    """Noise current density of R_dc into in held at AC ground, in A/rtHz against frequency."""
    where, _ = run("dcloop_noise.sp", folder)
    found = table(where / "dcloop_noise.dat")
    if "frequency" not in found or "i_n" not in found:
        raise BlockError("dcloop_noise: no frequency or i_n column")
    return {"freq": found["frequency"].tolist(), "i_n": found["i_n"].tolist()}


def _downconv_run(folder, frequency, harmonic=1, amplitude=DOWN_AMPLITUDE):
    tag = f"{frequency / 1e6:g}MHz-h{harmonic}" + ("" if amplitude else "-zero")
    step = 1 / (100 * harmonic * frequency)
    window = whole_periods(8e-6, frequency)
    _, log = run("downconv.sp", folder, {"flo": frequency, "nharm": harmonic, "amp": amplitude, "tstep": f"{step:.4g}",
                                         "t_from": f"{window[0]:.6g}", "t_to": f"{window[1]:.6g}"}, tag)
    return need(figures(log, tag), "out_i_v", "out_q_v", "lo_gate_v", where=f"downconv {tag}")


def downconv(folder):
    offset_i, offset_q, lo_gate = _downconv_run(folder, 1e6, amplitude=0)
    gain = []
    for frequency in EXCITATIONS:
        out_i, out_q, _ = _downconv_run(folder, frequency)
        gain.append([(out_i - offset_i) / DOWN_AMPLITUDE, -(out_q - offset_q) / DOWN_AMPLITUDE])
    fundamental = gain[EXCITATIONS.index(1e6)][0]
    harmonics = {}
    for harmonic in HARMONICS:
        out_i, _, _ = _downconv_run(folder, 1e6, harmonic)
        harmonics[str(harmonic)] = (out_i - offset_i) / DOWN_AMPLITUDE / fundamental
    return {"freq": EXCITATIONS, "d": gain, "harmonics": harmonics,
            "offset_i_v": offset_i, "offset_q_v": offset_q, "lo_gate_v": lo_gate}


def downconv_noise(folder, lo_gate, band=(0.1, 50.0), tag=""):
    limits = {"f_low": band[0], "f_high": band[1]}
    _, log = run("downconv_noise.sp", folder, {"dlo": f"{lo_gate:.4g}"} | limits, "peak" + tag)
    (e_rf,) = need(figures(log, "downconv noise at a peak"), "e_rf", where="downconv noise at a peak")
    _, log = run("downconv_noise.sp", folder, {"dlo": 0} | limits, "balance" + tag)
    found = figures(log, "downconv noise at balance")
    current, gm = need(found, "pair_current_a", "pair_gm_s", where="downconv noise at balance")
    quads = device_totals(log, "onoise_total", "xdut", DOWNCONV_QUAD, "downconv noise at balance")
    return {"e_rf": e_rf, "pair_current_a": current, "pair_gm_s": gm,
            "quad_out_rms": float(np.sqrt(sum(quads.values())))}


def upconv(folder):
    _, log = run("upconv.sp", folder, {"sweep": 1}, "curve")
    levels, first, third, fifth = [], [], [], []
    for line in log.splitlines():
        match = CURVE.match(line.strip())
        if match:
            numbers = [float(word) for word in match[1].split()]
            levels.append(numbers[0])
            first.append([numbers[1], -numbers[2]])
            third.append([numbers[3], -numbers[4]])
            fifth.append([numbers[5], -numbers[6]])
    if len(levels) < 9 or not np.all(np.diff(levels) > 0):
        raise BlockError(f"upconv: the transfer curve has {len(levels)} levels, or they do not rise")
    if not all(np.all(np.isfinite(np.array(part))) for part in (levels, first, third, fifth)):
        raise BlockError("upconv: a level of the transfer curve is not finite")
    # The response is the half-difference of +vid and -vid, so that the
    # fundamental at zero input does not count as gain.
    response, lo_gate = [], None
    for frequency in EXCITATIONS:
        step = 1 / (100 * frequency)
        window = whole_periods(3e-6, frequency)
        phasors = []
        for sign, name in ((1, "plus"), (-1, "minus")):
            tag = f"{frequency / 1e6:g}MHz-{name}"
            _, log = run("upconv.sp", folder, {"flo": frequency, "vid": sign * UP_LEVEL, "tstep": f"{step:.4g}",
                                               "t_from": f"{window[0]:.6g}", "t_to": f"{window[1]:.6g}"}, tag)
            a1, b1, gate = need(figures(log, tag), "a1", "b1", "lo_gate_v", where=f"upconv {tag}")
            phasors.append(complex(a1, -b1))
            if frequency == 1e6 and sign > 0:
                lo_gate = gate
        half = (phasors[0] - phasors[1]) / 2
        response.append([half.real, half.imag])
    return {"levels": levels, "f1": first, "f3": third, "f5": fifth, "freq": EXCITATIONS,
            "response_vid": UP_LEVEL, "response": response, "lo_gate_v": lo_gate}


def upconv_noise(folder, lo_gate, chop_frequency, band=(0.1, 50.0), tag=""):
    limits = {"f_low": band[0], "f_high": band[1], "f_chop": f"{chop_frequency:.9g}", "harmonics": CHOP_HARMONICS}
    where, log = run("upconv_noise.sp", folder, {"dlo": f"{lo_gate:.4g}"} | limits, "peak" + tag)
    totals = device_totals(log, "inoise_total", "xupi", UPCONV_INPUT_SIDE, "upconv noise at a peak")
    density = chop_density(raw_table(where / "upconv_chop_noise.raw"), chop_frequency, CHOP_HARMONICS,
                           "upconv chopped noise at a peak")
    baseband = table(where / "upconv_baseband.dat")
    _, log = run("upconv_noise.sp", folder, {"dlo": 0} | limits, "balance" + tag)
    (e_fbp,) = need(figures(log, "upconv noise at balance"), "e_fbp", where="upconv noise at balance")
    return {"e_in_rms": float(np.sqrt(sum(totals.values()))), "e_fbp": e_fbp,
            "chop_freq": (chop_frequency * (2 * np.arange(CHOP_HARMONICS) + 1)).tolist(), "chop_density": density,
            "baseband_freq": baseband["frequency"].tolist(), "baseband": complex_pairs(baseband["u_re"], baseband["u_im"]),
            "devices": {name: float(np.sqrt(power)) for name, power in sorted(totals.items())}}


def chop_ratio(running, held):
    """Chopped over held gain, from (a1, b1) of fbp at +vid and at -vid in each mode.

    The difference of the two levels leaves out the V-to-I's offset, which
    the held mode carries and the chopped one does not.
    """
    def swing(pair):
        (a_plus, b_plus), (a_minus, b_minus) = pair
        return complex(a_plus - a_minus, -(b_plus - b_minus))

    if swing(held) == 0:
        raise BlockError("upconv chop: the held runs give the same fundamental at both levels")
    return swing(running) / swing(held)


def upconv_chop(folder, frequency, count):
    """Gain factor of the running chop on the I up-converter at the bench's chop timing."""
    window = {"t_from": f"{CHOP_START:.6g}", "t_to": f"{CHOP_START + count / frequency:.6g}"}
    fundamentals, edges = {"running": [], "held": []}, []
    for mode, on in (("running", 1), ("held", 0)):
        for sign, name in ((1, "plus"), (-1, "minus")):
            tag = f"{mode}-{name}"
            _, log = run("upconv_chop.sp", folder, {"freq": f"{frequency:.9g}", "nchop": count, "vid": sign * UP_LEVEL,
                                                    "chop_on": on} | window, tag)
            found = figures(log, f"upconv chop {tag}")
            a1, b1, cha, chb = need(found, "a1", "b1", "cha_duty", "chb_duty", where=f"upconv chop {tag}")

            # a swap that did not toggle, or not straight when held, gives no ratio
            if on and not (abs(cha - 0.5) < 0.05 and abs(chb - 0.5) < 0.05):
                raise BlockError(f"upconv chop {tag}: the swaps are straight {cha:.3f} and {chb:.3f} of the time, not half")
            if not on and min(cha, chb) < 0.99:
                raise BlockError(f"upconv chop {tag}: the held swaps are not straight")
            if on:
                edges.append(need(found, "chb_edge_deg", where=f"upconv chop {tag}")[0])
            fundamentals[mode].append((a1, b1))
    ratio = chop_ratio(fundamentals["running"], fundamentals["held"])
    return {"chop_ratio": [ratio.real, ratio.imag], "chb_edge_deg": float(np.mean(edges))}


def measure(folder, pool):
    """Every block run of the model at the corner in the environment, in
    three chains on pool: the converters with their noise runs, and the rest."""
    folder = Path(folder)
    frequency, count = chop_timing()

    def down_chain():
        found = downconv(folder)
        return found, downconv_noise(folder, found["lo_gate_v"])

    def up_chain():
        found = upconv(folder) | upconv_chop(folder, frequency, count)
        return found, upconv_noise(folder, found["lo_gate_v"], frequency / count)

    def small_chain():
        found = {"preamp": preamp(folder), "refcap": refcap(folder), "dcloop_noise": dcloop_noise(folder)}
        for setting in SETTINGS:
            found[integrator_key(setting)] = integrator(folder, setting=setting)
        return found

    down, up, small = pool.submit(down_chain), pool.submit(up_chain), pool.submit(small_chain)
    blocks = small.result()
    blocks["downconv"], blocks["downconv_noise"] = down.result()
    blocks["upconv"], blocks["upconv_noise"] = up.result()
    return blocks


def save(blocks, path):
    Path(path).write_text(json.dumps(blocks, indent=1))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no block results {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: {error}") from None
