# ------------------------------------------------------------------------------
# loop.py   Lock-in loop rebuilt from the simulated blocks
# ------------------------------------------------------------------------------
import cmath
import math
from pathlib import Path

import numpy as np

from .spice import BlockError, readings

RECOVERY_DECK = Path(__file__).resolve().parent.parent / "benches" / "recovery.sp"


def chop_timing(path=RECOVERY_DECK):
    """LO frequency and nchop of the recovery deck, whose chop rate the model takes."""
    try:
        return readings.chop_periods(readings.deck_params(path))
    except readings.BadInput as error:
        raise BlockError(f"{path}: {error}") from None


def pairs(values):
    return np.array([complex(a, b) for a, b in values])


def interpolate(grid, values, frequency):
    """Complex response at frequency, linear in log f for log magnitude and phase.
    Outside the grid the end value holds."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=complex)
    if len(grid) < 2 or not np.all(np.diff(grid) > 0):
        raise BlockError("a response grid needs two or more rising frequencies")
    if np.any(values == 0):
        raise BlockError("a response holds a zero")
    x = np.log(np.clip(frequency, grid[0], grid[-1]))
    magnitude = np.interp(x, np.log(grid), np.log(np.abs(values)))
    phase = np.interp(x, np.log(grid), np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def lagrange(levels, values, level):
    """Cubic through the four levels nearest to level; the ends hold outside."""
    levels = np.asarray(levels)
    level = min(max(level, levels[0]), levels[-1])
    index = int(np.clip(np.searchsorted(levels, level) - 2, 0, len(levels) - 4))
    xs, ys = levels[index:index + 4], values[index:index + 4]
    total = 0j
    for i in range(4):
        term = ys[i]
        for j in range(4):
            if j != i:
                term *= (level - xs[j]) / (xs[i] - xs[j])
        total += term
    return total


def lambert_w0(z):
    """Principal branch of Lambert's W, by Halley's iteration."""
    w = -1 + cmath.sqrt(2 * (1 + math.e * z)) if abs(z) < 3 else cmath.log(z)
    for _ in range(100):
        exp = cmath.exp(w)
        residual = w * exp - z
        if abs(residual) < 1e-14 * max(1.0, abs(z)):
            return w
        w -= residual / (exp * (w + 1) - (w + 2) * residual / (2 * w + 2))
    raise BlockError(f"Lambert's W of {z:g} does not converge")


class Clipped(BlockError):
    """A reading beyond the up-converter curve, where the integrators clip."""


class Loop:
    """The I and Q baseband loops around the excitation frequency.

    z = v_I - j v_R is the integrators' state, and the up-converters put
    U z at fbp. The preamp, down-converters and integrators return
    dz/dt = k (D A V_in + o), with V_in = beta (I_x / (j w C_F) + c V_fb),
    so the loop product P = -D A beta U c g sets the baseband pole at
    -k P = -2 pi f* e^(j psi). g is the up-converter's gain with the chop
    running over its gain held.
    """

    def __init__(self, blocks, vx=0.2):
        self.vx = vx
        try:
            self._read(blocks)
        except (KeyError, TypeError, ValueError, IndexError, readings.BadInput) as error:
            raise BlockError(f"block results incomplete or garbled: {error!r}") from None

    def _read(self, blocks):
        pre, ref, integ, down, up = (blocks[name] for name in ("preamp", "refcap", "integrator", "downconv", "upconv"))
        self.pre_freq, self.a_pre, self.beta_meas = pre["freq"], pairs(pre["a"]), pairs(pre["beta"])
        self.cin_meas = pre["cin_f"]
        self.ref_freq = ref["freq"]
        self.y_on, self.y_off, self.y_test = pairs(ref["y_on"]), pairs(ref["y_off"]), pairs(ref["y_test"])
        self.int_freq, self.h_int = integ["freq"], pairs(integ["h"])
        self.down_freq, self.d = down["freq"], pairs(down["d"])
        self.d_harmonic = {int(n): ratio for n, ratio in down["harmonics"].items()}
        self.offset = down["offset_i_v"] - 1j * down["offset_q_v"] + integ["offset_v"]
        self.lo_gate_down = down["lo_gate_v"]
        self.up_freq, self.u = up["freq"], pairs(up["response"]) / up["response_vid"]

        # Only the I up-converter runs chopped in its deck. The deficit of its
        # edges is centred on a zero crossing of lo_i, where it is a gain for
        # both converters, so the symmetric loop takes its factor for both.
        self.chop_gain = complex(*up["chop_ratio"])
        self.chb_edge_deg = float(up["chb_edge_deg"])

        # V-to-I's own pole, which the envelope passes at baseband
        noise_up = blocks["upconv_noise"]
        self.base_freq, self.u_base = noise_up["baseband_freq"], pairs(noise_up["baseband"])
        self.u_base = self.u_base / self.u_base[0]
        self.levels = np.array(up["levels"])
        self.f1 = pairs(up["f1"])
        f_harmonic = {3: pairs(up["f3"]), 5: pairs(up["f5"])}
        self.u_harmonic = {order: self.harmonic_slope(f_harmonic[order]) for order in self.d_harmonic}
        self.c_f = self.admittance("test", 1e6).imag / (2 * math.pi * 1e6)
        self.a0 = abs(self.h_int[0])
        self.k = 2 * math.pi * 1e3 * abs(interpolate(self.int_freq, self.h_int, 1e3))
        params = readings.deck_params(RECOVERY_DECK)
        self.timeline = readings.need(params, "t_release", "t_zero", "t_ref", "t_test", "t_avg")
        frequency, count = readings.chop_periods(params)
        self.chop_frequency = frequency / count

    # --------------------------------------------------------------------------
    # Blocks at a frequency
    # --------------------------------------------------------------------------

    def preamp(self, frequency):
        return interpolate(self.pre_freq, self.a_pre, frequency)

    def downconv(self, frequency):
        return interpolate(self.down_freq, self.d, frequency)

    def upconv(self, frequency):
        return interpolate(self.up_freq, self.u, frequency)

    def admittance(self, path, frequency):
        values = {"on": self.y_on, "off": self.y_off, "test": self.y_test}[path]
        return complex(np.interp(frequency, self.ref_freq, values.real) + 1j * np.interp(frequency, self.ref_freq, values.imag))

    def beta(self, frequency, cin, extra=0.0):
        """C_F over the input node's whole capacitance, from the preamp run at cin_meas."""
        measured = interpolate(self.pre_freq, self.beta_meas, frequency)
        return 1 / (1 / measured + (cin - self.cin_meas + extra) / self.c_f)

    def integrator(self, omega):
        """Baseband gain from down-converter output to z, with the inputs crossed."""
        gain = -interpolate(self.int_freq, self.h_int, abs(omega) / (2 * math.pi))
        return gain if omega >= 0 else gain.conjugate()

    def baseband(self, omega):
        """Up-converter's envelope response at baseband, 1 at DC."""
        gain = interpolate(self.base_freq, self.u_base, abs(omega) / (2 * math.pi))
        return gain if omega >= 0 else gain.conjugate()

    def harmonic_slope(self, harmonic):
        """u_n / u_1 of the up-converter from the curve's slope at the 200 fF level."""
        zero = np.argmin(np.abs(self.levels))
        level = np.argmin(np.abs(np.abs(self.f1 - self.f1[zero]) - 0.2))
        return (harmonic[level] - harmonic[zero]) / (self.f1[level] - self.f1[zero])

    def harmonic_factor(self, frequency):
        """c = 1 + sum over n of (d_n u_n)/(d_1 u_1) A(nf)/A(f)."""
        total = 1 + 0j
        for order, ratio in self.d_harmonic.items():
            total += ratio * self.u_harmonic[order] * self.preamp(order * frequency) / self.preamp(frequency)
        return total

    # --------------------------------------------------------------------------
    # Loop response
    # --------------------------------------------------------------------------

    def product(self, frequency, cin, extra=0.0):
        """P = -D A beta U c g, which is K e^(j psi)."""
        return -(self.downconv(frequency) * self.preamp(frequency) * self.beta(frequency, cin, extra)
                 * self.upconv(frequency) * self.harmonic_factor(frequency) * self.chop_gain)

    def fstar(self, frequency, cin):
        return abs(self.product(frequency, cin)) * self.k / (2 * math.pi)

    def psi_deg(self, frequency, cin):
        return math.degrees(cmath.phase(self.product(frequency, cin)))

    def open_loop(self, frequency, cin, omega):
        return self.integrator(omega) * self.baseband(omega) * self.product(frequency + omega / (2 * math.pi), cin)

    def crossover(self, frequency, cin, sign):
        low, high = math.log(2 * math.pi * 1e-1), math.log(2 * math.pi * 1e8)
        if abs(self.open_loop(frequency, cin, sign * math.exp(high))) > 1:
            raise BlockError("the loop gain does not fall under 1 by 100 MHz")
        if abs(self.open_loop(frequency, cin, sign * math.exp(low))) < 1:
            raise BlockError("the loop gain is under 1 at 0.1 Hz")
        for _ in range(80):
            middle = (low + high) / 2
            if abs(self.open_loop(frequency, cin, sign * math.exp(middle))) > 1:
                low = middle
            else:
                high = middle
        return sign * math.exp((low + high) / 2)

    def phase_margin(self, frequency, cin):
        """The worse side's margin: 180 degrees less the lag of L at its crossover.

        The lag is counted from the integrator's own phase and the loop
        product's, so a product rotated past 90 degrees gives a negative margin
        instead of wrapping round.
        """
        return min(margin for _, margin in self.sides(frequency, cin))

    def sides(self, frequency, cin):
        """Crossover and phase margin of each sideband."""
        found = []
        for sign in (1, -1):
            omega = self.crossover(frequency, cin, sign)
            lag = math.degrees(cmath.phase(self.integrator(omega)) + cmath.phase(self.baseband(omega))
                               + cmath.phase(self.product(frequency + omega / (2 * math.pi), cin)))
            found.append((omega, 180 + sign * lag))
        return found

    def settling(self, frequency, cin):
        """Decay rate of V_I after a step, in Hz: minus the real part of the
        dominant closed-loop pole, over 2 pi.

        Each side's open loop is taken as w_c e^(-s t) / s, with w_c its
        crossover and t the lag beyond the integrator's 90 degrees there, so
        the pole solves s + w_c e^(-s t) = 0, whose dominant root is
        W_0(-w_c t) / t. With no lag it is -w_c, a small lag makes it faster,
        a large one makes it a complex pair, and a loop with no margin left
        gives a negative rate. The slower side is returned.
        """
        rates = []
        for omega, margin in self.sides(frequency, cin):
            crossover = abs(omega)
            delay = math.radians(90 - margin) / crossover
            if abs(crossover * delay) < 1e-9:
                pole = -crossover
            else:
                pole = lambert_w0(-crossover * delay) / delay
            rates.append(-pole.real)
        return min(rates) / (2 * math.pi)

    # --------------------------------------------------------------------------
    # Readings
    # --------------------------------------------------------------------------

    def transfer(self, level):
        return lagrange(self.levels, self.f1, level)

    def feedback(self, z, scale):
        """Fundamental at fbp for the state z, both up-converters on the 1 MHz
        curve and scaled by the response at the excitation against 1 MHz."""
        return scale * (self.transfer(z.real) - 1j * self.transfer(-z.imag))

    def steady(self, frequency, cin, current, extra=0.0):
        """State at which the integrators stand still for the input current."""
        forward = self.downconv(frequency) * self.preamp(frequency) * self.beta(frequency, cin, extra)
        drive = current / (2j * math.pi * frequency * self.c_f)
        factor = self.harmonic_factor(frequency) * self.chop_gain
        scale = factor * self.upconv(frequency) / self.upconv(1e6)

        def residual(z):
            return forward * (drive + self.feedback(z, scale)) + self.offset - z / self.a0

        z = -drive / (factor * self.upconv(frequency))
        converged = False
        for _ in range(50):
            error = residual(z)
            if abs(error) < 1e-15:
                converged = True
                break
            step = 1e-6
            by_real = (residual(z + step) - error) / step
            by_imag = (residual(z + 1j * step) - error) / step
            jacobian = np.array([[by_real.real, by_imag.real], [by_real.imag, by_imag.imag]])
            delta = np.linalg.solve(jacobian, [-error.real, -error.imag])
            z = z + complex(delta[0], delta[1])
        if not self.levels[0] <= z.real <= self.levels[-1] or not self.levels[0] <= -z.imag <= self.levels[-1]:
            raise Clipped(f"the reading at {frequency:g} Hz lies beyond the up-converter curve")
        if not converged:
            raise BlockError(f"the steady state at {frequency:g} Hz did not converge")
        return z

    def readings(self, frequency, cin, sample=None):
        """Zero, reference and test readings R = V_R + j V_I, as the recovery bench takes them."""
        release, zero, ref, test, average = self.timeline
        omega = 2 * math.pi * frequency
        reference = self.admittance("on", frequency)
        sample = self.admittance("test", frequency) if sample is None else sample
        steps = [(0.0, 0.0, zero - release),
                 (reference * self.vx, reference / (1j * omega), ref - zero - average),
                 ((sample + self.admittance("off", frequency)) * self.vx, 0.0, test - ref - average)]
        z, results = 0j, []
        for current, extra, settle in steps:
            final = self.steady(frequency, cin, current, extra)
            rate = self.k * self.product(frequency, cin, extra)
            left = (z - final) * cmath.exp(-rate * settle)
            mean = final + left * (1 - cmath.exp(-rate * average)) / (rate * average)
            z = final + left * cmath.exp(-rate * average)
            results.append(complex(-mean.imag, mean.real))
        return results

    def calibrated(self, frequency, cin, sample=None):
        """X = (R_x - R_0)/(R_ref - R_0), 2 for the two test units."""
        zero, reference, test = self.readings(frequency, cin, sample)
        return (test - zero) / (reference - zero)

    def cap_error_pct(self, frequency, cin):
        return 100 * (self.calibrated(frequency, cin).real - 2) / 2
