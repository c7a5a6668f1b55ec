# ===========================================================================
# jitter.py   random-jitter estimate from ISF, .noise and the loop
# ===========================================================================
import math
from dataclasses import dataclass, field

import numpy as np


class JitterError(ValueError):
    pass


def finite_array(values, name, positive=False):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise JitterError("%s must be a non-empty list of numbers" % name)
    if not np.all(np.isfinite(array)):
        raise JitterError("%s holds a value that is not a number" % name)
    if positive and np.any(array <= 0):
        raise JitterError("%s must be positive" % name)
    return array


# ---------------------------------------------------------------------------
# Impulse sensitivity
# ---------------------------------------------------------------------------

@dataclass
class Isf:
    """Time shift of the ring's edges a coulomb injected at a node, against
    the phase of the cycle (0 to 1): a Fourier series in s/C."""
    mean: float
    cosines: list
    sines: list
    residual: float = 0.0

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.mean)
        for order, (a, b) in enumerate(zip(self.cosines, self.sines), 1):
            value = value + a * np.cos(2 * math.pi * order * phase) + b * np.sin(2 * math.pi * order * phase)
        return value

    def rms(self):
        return math.sqrt(self.mean ** 2 + 0.5 * sum(a * a + b * b for a, b in zip(self.cosines, self.sines)))

    def shifted(self, fraction):
        """The same sensitivity delayed by fraction of a cycle."""
        cosines, sines = [], []
        for order, (a, b) in enumerate(zip(self.cosines, self.sines), 1):
            angle = 2 * math.pi * order * fraction
            cosines.append(a * math.cos(angle) - b * math.sin(angle))
            sines.append(a * math.sin(angle) + b * math.cos(angle))
        return Isf(self.mean, cosines, sines, self.residual)


def fit_isf(phases, shifts, charges, harmonics=2):
    """Least-squares Fourier fit of kick responses.

    shifts are the edge-time shifts (s) that kicks of the given charges (C)
    caused at the given phases. A fit needs at least two samples more than
    its coefficients, so that the residual says something.
    """
    phases = finite_array(phases, "kick phases")
    shifts = finite_array(shifts, "kick shifts")
    charges = finite_array(charges, "kick charges")
    if not (len(phases) == len(shifts) == len(charges)):
        raise JitterError("one phase, shift and charge a kick")
    if np.any(charges == 0):
        raise JitterError("a kick of zero charge")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise JitterError("kick phases must lie in [0, 1)")
    unknowns = 1 + 2 * harmonics
    if len(phases) < unknowns + 2:
        raise JitterError("%d kicks for %d Fourier terms" % (len(phases), unknowns))
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * order * phases), np.sin(2 * math.pi * order * phases)]
    matrix = np.column_stack(columns)
    target = shifts / charges
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < unknowns:
        raise JitterError("kick phases too few or bunched for %d harmonics" % harmonics)
    residual = float(np.sqrt(np.mean((matrix @ solution - target) ** 2)))
    return Isf(float(solution[0]), [float(v) for v in solution[1::2]],
               [float(v) for v in solution[2::2]], residual)


# ---------------------------------------------------------------------------
# Free-running noise
# ---------------------------------------------------------------------------

def drift_psd(isf_values, white, flicker):
    """One-sided PSD of the fractional timing rate (1/Hz) from one node.

    isf_values (s/C) and white (A^2/Hz) hold one value a bias point, taken
    evenly over the cycle; flicker (A^2/Hz) holds a row a bias point and a
    column an offset frequency. White noise reaches every harmonic of the
    sensitivity, so its power average is taken. Flicker is slow against
    the cycle and only the average of sensitivity times noise amplitude
    reaches it.
    """
    isf_values = finite_array(isf_values, "sensitivity samples")
    white = finite_array(white, "white noise samples")
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim != 2 or flicker.shape[0] != len(isf_values) or len(white) != len(isf_values):
        raise JitterError("one sensitivity, white level and flicker row a bias point")
    if not np.all(np.isfinite(flicker)) or np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("noise densities must be finite and not negative")
    white_part = np.mean(isf_values ** 2 * white)
    flicker_part = np.mean(isf_values[:, None] * np.sqrt(flicker), axis=0) ** 2
    return white_part + flicker_part


def phase_noise_dbc(frequencies, drift, carrier):
    """L(f) in dBc/Hz of a timing-rate PSD: S_phi = f0^2 S / f^2, L = S_phi / 2."""
    frequencies = finite_array(frequencies, "offset frequencies", positive=True)
    drift = finite_array(drift, "drift PSD", positive=True)
    if len(drift) != len(frequencies):
        raise JitterError("one drift value an offset frequency")
    return 10 * np.log10(carrier ** 2 * drift / frequencies ** 2 / 2)


def timing_psd(frequencies, dbc, carrier):
    """One-sided timing PSD (s^2/Hz) of L(f) in dBc/Hz."""
    frequencies = finite_array(frequencies, "offset frequencies", positive=True)
    dbc = finite_array(dbc, "phase noise")
    return 2 * 10 ** (dbc / 10) / (2 * math.pi * carrier) ** 2


def integrate(frequencies, psd, low, high):
    """Integral of a PSD from low to high, as piecewise power laws between
    the given points, which are exact for straight lines on log axes."""
    frequencies = finite_array(frequencies, "frequencies", positive=True)
    psd = finite_array(psd, "PSD", positive=True)
    if len(psd) != len(frequencies) or np.any(np.diff(frequencies) <= 0):
        raise JitterError("frequencies must rise, one PSD value each")
    if not frequencies[0] <= low < high <= frequencies[-1] * (1 + 1e-12):
        raise JitterError("integration range %.3g to %.3g Hz outside the data" % (low, high))
    grid = np.unique(np.concatenate([[low, high], frequencies[(frequencies > low) & (frequencies < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(psd)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(frequencies, dbc, carrier, low, high):
    """Integrated rms jitter (s) of L(f) between low and high."""
    return math.sqrt(integrate(frequencies, timing_psd(frequencies, dbc, carrier), low, high))


def white_fm_per_cycle(dbc, offset, carrier, period):
    """rms timing step a period of white frequency noise with L(offset) = dbc.

    L(f) = f0^2 c / f^2 for white frequency noise, and the timing variance
    grows by c a second.
    """
    if not (math.isfinite(dbc) and offset > 0 and carrier > 0 and period > 0):
        raise JitterError("white FM mapping needs a finite level and positive frequencies")
    c = 10 ** (dbc / 10) * offset ** 2 / carrier ** 2
    return math.sqrt(c * period)


# ---------------------------------------------------------------------------
# Bang-bang loop, linearised
# ---------------------------------------------------------------------------

def detector_gain(sigma):
    """Gain of a sign detector for Gaussian jitter of rms sigma (1/s)."""
    if not (math.isfinite(sigma) and sigma > 0):
        raise JitterError("detector-input jitter must be positive")
    return math.sqrt(2 / math.pi) / sigma


QUANTIZATION = 1 - 2 / math.pi


@dataclass
class Loop:
    """Tracking gear at the reference rate, in seconds of FB edge a decision.

    proportional is the edge move a cycle for a decision of +-1 about the
    cell's centre, integral the growth of the edge move a cycle for each
    decision, latency the whole cycles between a decision and the code that
    it sets.
    """
    proportional: float
    integral: float
    latency: int
    reference: float

    def __post_init__(self):
        for name in ("proportional", "integral", "reference"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise JitterError("loop %s must be positive" % name)
        if self.latency < 0:
            raise JitterError("loop latency cannot be negative")

    def forward(self, frequencies):
        """Edge move for each decision, G(z) = (Kp + Ki / (1 - 1/z)) z^-(D+1) / (1 - 1/z)."""
        z = np.exp(2j * math.pi * np.asarray(frequencies, dtype=float) / self.reference)
        accumulate = 1 / (1 - 1 / z)
        return (self.proportional + self.integral * accumulate) * z ** -(self.latency + 1) * accumulate


@dataclass
class Closure:
    gain: float
    sigma: float
    iterations: int
    frequencies: np.ndarray
    open_loop: np.ndarray
    free: dict = field(default_factory=dict)
    closed: dict = field(default_factory=dict)

    def bandwidth(self):
        """-3 dB frequency of the jitter transfer L / (1 + L)."""
        transfer = np.abs(self.open_loop / (1 + self.open_loop))
        below = np.nonzero((transfer < 1 / math.sqrt(2)) & (self.frequencies > self.frequencies[0]))[0]
        if len(below) == 0:
            raise JitterError("jitter transfer never falls below half power")
        k = below[0]
        db = 20 * np.log10(transfer[k - 1:k + 1])
        share = (db[0] + 3.0103) / (db[0] - db[1])
        logs = np.log10(self.frequencies[k - 1:k + 1])
        return float(10 ** (logs[0] + share * (logs[1] - logs[0])))


def close_loop(loop, ring_drift, inputs, frequencies, start=1e-12, tolerance=1e-4, limit=200):
    """Closed-loop timing PSDs by source, with the detector gain found from
    the detector-input jitter that it causes.

    ring_drift maps a source to its timing-rate PSD (1/Hz) on frequencies;
    inputs maps a source to its rms jitter a cycle at the detector input.
    The quantisation of the sign detector (1 - 2/pi of a decision's power)
    is a source of its own. The error is integrated up to half the
    reference rate.
    """
    frequencies = finite_array(frequencies, "loop frequencies", positive=True)
    if frequencies[-1] > loop.reference / 2 * (1 + 1e-9) or np.any(np.diff(frequencies) <= 0):
        raise JitterError("loop frequencies must rise and stay below half the reference rate")
    if not ring_drift:
        raise JitterError("no ring noise sources")
    step = np.abs(1 - np.exp(-2j * math.pi * frequencies / loop.reference)) ** 2
    period = 1 / loop.reference
    free = {}
    for name, drift in ring_drift.items():
        drift = finite_array(drift, "drift of %s" % name)
        if len(drift) != len(frequencies) or np.any(drift < 0):
            raise JitterError("drift of %s: one value a frequency, not negative" % name)
        free[name] = drift * period ** 2 / step
    white = {}
    for name, sigma in inputs.items():
        if not (math.isfinite(sigma) and sigma >= 0):
            raise JitterError("input jitter of %s must be a number" % name)
        white[name] = np.full(len(frequencies), 2 * sigma ** 2 / loop.reference)
    forward = loop.forward(frequencies)

    sigma = start
    for iteration in range(1, limit + 1):
        gain = detector_gain(sigma)
        open_loop = gain * forward
        error = np.abs(1 / (1 + open_loop)) ** 2
        total = sum(free.values()) * error + sum(white.values()) * error
        total = total + 2 * QUANTIZATION / loop.reference * np.abs(forward / (1 + open_loop)) ** 2
        updated = math.sqrt(integrate(frequencies, np.maximum(total, 1e-300), frequencies[0],
                                      frequencies[-1]))
        if abs(updated - sigma) < tolerance * sigma:
            sigma = updated
            break
        sigma = math.sqrt(sigma * updated)
    else:
        raise JitterError("detector gain did not settle in %d iterations" % limit)

    gain = detector_gain(sigma)
    open_loop = gain * forward
    low_pass = np.abs(open_loop / (1 + open_loop)) ** 2
    high_pass = np.abs(1 / (1 + open_loop)) ** 2
    closed = {name: value * high_pass for name, value in free.items()}
    closed.update({name: value * low_pass for name, value in white.items()})
    closed["detector quantisation"] = (2 * QUANTIZATION / loop.reference / gain ** 2 * low_pass)
    free_all = dict(free)
    free_all.update(white)
    return Closure(gain, sigma, iteration, frequencies, open_loop, free_all, closed)


def share(parts):
    """Each part's share of the summed power, in percent."""
    total = sum(parts.values())
    if not total > 0:
        raise JitterError("no power to share")
    return {name: 100 * value / total for name, value in parts.items()}
