# ------------------------------------------------------------------------------
# blocks.py   Block figures for the loop model, from the block decks
# ------------------------------------------------------------------------------
import json
import re
from pathlib import Path

import numpy as np

from .spice import BlockError, figures, need, run, table

# 200 kHz reaches the lower sideband of a 500 kHz excitation at 1 pF
EXCITATIONS = [0.2e6, 0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6]
HARMONICS = [3, 5]
DOWN_AMPLITUDE = 0.01    # differential input peak of the down-converter runs
UP_LEVEL = 0.15          # up-converter input of the frequency runs, near 200 fF
CURVE = re.compile(r"^curve\s+(\S+(?:\s+\S+){6})\s*$")

# V-to-I and fold devices of the up-converter: their noise enters with the
# signal at the quad tails, so it is referred to the input like the signal
UPCONV_INPUT_SIDE = ("xvia", "xvib", "xrdeg", "xtla", "xtlb", "xpda", "xpdb", "xpma", "xpmb",
                     "xsba", "xsbb", "xnda", "xndb", "xnma", "xnmb")
DOWNCONV_QUAD = ("xm_q1", "xm_q2", "xm_q3", "xm_q4")


def whole_periods(start, frequency, least=2e-6):
    """A window from start of whole LO periods, at least 2 us long."""
    return start, start + max(1, round(least * frequency)) / frequency


def complex_pairs(real, imaginary):
    return [[float(a), float(b)] for a, b in zip(real, imaginary)]


def device_totals(log, prefix, instance, devices, where):
    """Each listed device's integrated noise (V rms) from a noise2 'print all'."""
    # a MOSFET's total, or the body and head parts of a res_high_po
    pattern = re.compile(rf"^{prefix}\.\w+\.{instance}\.(\w+)\.\w+\s*=\s*(\S+)\s*$|^{prefix}_r\.{instance}\.(\w+)\.r(?:body|head)\s*=\s*(\S+)\s*$")
    found = {}
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            device = match[1] or match[3]
            number = float(match[2] or match[4])
            if device in devices:
                found[device] = found.get(device, 0.0) + number**2
    missing = [device for device in devices if device not in found and device != "xrdeg"]
    if missing:
        raise BlockError(f"{where}: no noise total for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def preamp(folder):
    where, log = run("preamp.sp", folder)
    found = figures(log, "preamp")
    ready, en = need(found, "ready_v", "en_in", where="preamp")
    if ready < 1.0:
        raise BlockError(f"preamp: ready is {ready} V at the operating point")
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


def integrator(folder, band=(0.1, 50.0), tag=None):
    where, log = run("integrator.sp", folder, {"f_low": band[0], "f_high": band[1]}, tag)
    found = figures(log, "integrator")
    offset, noise = need(found, "offset_v", "e_int_rms", where="integrator")
    ac = table(where / "integrator_ac.dat")
    return {"freq": ac["frequency"].tolist(), "h": complex_pairs(ac["h_re"], ac["h_im"]),
            "offset_v": offset, "e_int_rms": noise}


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
    response, lo_gate = [], None
    for frequency in EXCITATIONS:
        step = 1 / (100 * frequency)
        tag = f"{frequency / 1e6:g}MHz"
        window = whole_periods(3e-6, frequency)
        _, log = run("upconv.sp", folder, {"flo": frequency, "vid": UP_LEVEL, "tstep": f"{step:.4g}",
                                           "t_from": f"{window[0]:.6g}", "t_to": f"{window[1]:.6g}"}, tag)
        a1, b1, gate = need(figures(log, tag), "a1", "b1", "lo_gate_v", where=f"upconv {tag}")
        response.append([a1, -b1])
        if frequency == 1e6:
            lo_gate = gate
    return {"levels": levels, "f1": first, "f3": third, "f5": fifth, "freq": EXCITATIONS,
            "response_vid": UP_LEVEL, "response": response, "lo_gate_v": lo_gate}


def upconv_noise(folder, lo_gate, band=(0.1, 50.0), tag=""):
    limits = {"f_low": band[0], "f_high": band[1]}
    _, log = run("upconv_noise.sp", folder, {"dlo": f"{lo_gate:.4g}"} | limits, "peak" + tag)
    totals = device_totals(log, "inoise_total", "xupi", UPCONV_INPUT_SIDE, "upconv noise at a peak")
    _, log = run("upconv_noise.sp", folder, {"dlo": 0} | limits, "balance" + tag)
    (e_fbp,) = need(figures(log, "upconv noise at balance"), "e_fbp", where="upconv noise at balance")
    return {"e_in_rms": float(np.sqrt(sum(totals.values()))), "e_fbp": e_fbp,
            "devices": {name: float(np.sqrt(power)) for name, power in sorted(totals.items())}}


def measure(folder):
    """Every block run of the model at the corner in the environment."""
    folder = Path(folder)
    blocks = {"preamp": preamp(folder), "refcap": refcap(folder), "integrator": integrator(folder),
              "downconv": downconv(folder), "upconv": upconv(folder)}
    blocks["downconv_noise"] = downconv_noise(folder, blocks["downconv"]["lo_gate_v"])
    blocks["upconv_noise"] = upconv_noise(folder, blocks["upconv"]["lo_gate_v"])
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
