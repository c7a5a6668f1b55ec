# ===========================================================================
# dcofit.py   DCO tuning fit and preset codes
# ===========================================================================
import csv
import math

import numpy as np

FINE_CODES = 1024
MID_CODE   = 512


class FitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Fit of one band
# ---------------------------------------------------------------------------

class BandFit:
    """f = 1 / (a + b * code) for one band, code being the fine code."""

    def __init__(self, a, b, b_error=0.0):
        self.a = float(a)
        self.b = float(b)
        self.b_error = float(b_error)

    def frequency(self, code):
        return 1.0 / (self.a + self.b * np.asarray(code, dtype=float))

    def code(self, frequency):
        """Fine code, not rounded, at which the band gives frequency."""
        if self.b == 0:
            raise FitError("band has no fine tuning")
        return (1.0 / frequency - self.a) / self.b

    def lsb(self, frequency):
        """Frequency step of one fine code at the given frequency."""
        return abs(self.b) * frequency ** 2

    def lsb_error(self, frequency):
        """Standard error of lsb(frequency) from the measurement errors."""
        return self.b_error * frequency ** 2

    def span(self):
        """Lowest and highest frequency over the fine codes."""
        ends = self.frequency([0, FINE_CODES - 1])
        return float(min(ends)), float(max(ends))


def fit_band(codes, frequencies, errors=None):
    """Least-squares fit of the period against the fine code.

    errors are the standard errors of the frequencies, carried into the
    error of the slope. Needs at least three distinct codes, positive
    frequencies, and a frequency that rises with the code.
    """
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.shape != frequencies.shape or codes.ndim != 1:
        raise FitError("codes and frequencies must be 1-D and equal in length")
    if len(np.unique(codes)) < 3:
        raise FitError("need at least three distinct codes, got %d" % len(np.unique(codes)))
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise FitError("frequencies must be positive and finite")
    b, a = np.polyfit(codes, 1.0 / frequencies, 1)
    if b >= 0:
        raise FitError("frequency does not rise with the fine code")

    # slope error from the period errors
    b_error = 0.0
    if errors is not None:
        errors = np.asarray(errors, dtype=float)
        if errors.shape != codes.shape or np.any(errors < 0) or not np.all(np.isfinite(errors)):
            raise FitError("errors must be finite, non-negative and one per code")
        spread = codes - codes.mean()
        period_errors = errors / frequencies ** 2
        b_error = math.sqrt(np.sum((spread * period_errors) ** 2)) / np.sum(spread ** 2)
    return BandFit(a, b, b_error)


# ---------------------------------------------------------------------------
# Bank figures
# ---------------------------------------------------------------------------

def overlap_pct(lower, upper):
    """Overlap of two (low, high) spans as a share of the narrower one."""
    width = min(lower[1] - lower[0], upper[1] - upper[0])
    if width <= 0:
        raise FitError("a band has no width")
    return 100.0 * (min(lower[1], upper[1]) - max(lower[0], upper[0])) / width


def reaches(span, low, high):
    return span[1] >= low and span[0] <= high


def least_overlap(fits, low, high):
    """Least overlap (pct) of adjacent bands that reach into low..high.

    fits is a mapping from band code to BandFit. Returns (pct, band) where
    band is the lower of the worst pair.
    """
    bands = sorted(fits)
    if len(bands) < 2:
        raise FitError("need at least two bands")
    worst = None
    for lower, upper in zip(bands[:-1], bands[1:]):
        if upper != lower + 1:
            raise FitError("bands %d and %d are not adjacent" % (lower, upper))
        spans = fits[lower].span(), fits[upper].span()
        if not (reaches(spans[0], low, high) or reaches(spans[1], low, high)):
            continue
        pct = overlap_pct(*spans)
        if worst is None or pct < worst[0]:
            worst = (pct, lower)
    if worst is None:
        raise FitError("no band reaches %.4g to %.4g Hz" % (low, high))
    return worst


# ---------------------------------------------------------------------------
# Preset codes
# ---------------------------------------------------------------------------

def preset(fits, frequency):
    """Band and fine code for a target frequency.

    The band whose code for the target lies nearest mid-scale is chosen,
    which leaves the most fine range on both sides for drift.
    """
    middle = (FINE_CODES - 1) / 2.0
    best = None
    for band in sorted(fits):
        code = fits[band].code(frequency)
        if not 0 <= code <= FINE_CODES - 1:
            continue
        if best is None or abs(code - middle) < abs(best[1] - middle):
            best = (band, code)
    if best is None:
        raise FitError("no band reaches %.6g Hz" % frequency)
    band, code = best
    return band, int(min(FINE_CODES - 1, max(0, math.floor(code + 0.5))))


# ---------------------------------------------------------------------------
# Proportional bank
# ---------------------------------------------------------------------------

def bracketed_step(before, after, segment):
    """Frequency step of a segment against a reference measured around it.

    Each argument is (time, frequency, resolution). The reference is taken
    on the straight line through the two reference runs at the segment's
    time, so a linear drift cancels. The resolution holds the three fit
    errors and half the reference's own change, which bounds the drift that
    a straight line leaves.
    """
    for item in (before, after, segment):
        if len(item) != 3 or not all(math.isfinite(value) for value in item):
            raise FitError("each run must be (time, frequency, resolution), finite")
        if item[1] <= 0 or item[2] < 0:
            raise FitError("frequency must be positive and resolution non-negative")
    (time_a, freq_a, res_a), (time_b, freq_b, res_b) = before, after
    time, frequency, resolution = segment
    if not time_a < time < time_b:
        raise FitError("segment at %g s is not between its references" % time)
    share = (time - time_a) / (time_b - time_a)
    reference = freq_a + share * (freq_b - freq_a)
    spread = math.hypot(res_a * (1 - share), res_b * share)
    return frequency - reference, math.sqrt(resolution ** 2 + spread ** 2 + ((freq_b - freq_a) / 2) ** 2)


def bank_unit(steps, bits):
    """Unit step and bit weights of a binary bank.

    steps maps a bank code to (step_hz, resolution_hz) against code 0. The
    unit is the full-scale step over its units; each single-bit step found
    in steps is returned as a weight in units with its resolution.
    """
    full = (1 << bits) - 1
    if full not in steps:
        raise FitError("the full-scale code %d was not measured" % full)
    step, resolution = steps[full]
    if not (math.isfinite(step) and math.isfinite(resolution)) or step <= 0:
        raise FitError("full-scale step %r must be positive" % (step,))
    unit, unit_resolution = step / full, resolution / full
    weights = {}
    for bit in range(bits):
        if (1 << bit) in steps:
            value, error = steps[1 << bit]
            if not (math.isfinite(value) and math.isfinite(error)):
                raise FitError("step of code %d is not finite" % (1 << bit))
            weight = value / unit
            weights[bit] = (weight, math.hypot(error / unit, weight * unit_resolution / unit))
    return unit, unit_resolution, weights


def unit_edge_ps(unit_hz, f_mid_hz, ref_period):
    """Edge move a reference cycle of one bank unit, in ps."""
    if unit_hz <= 0 or f_mid_hz <= 0 or ref_period <= 0:
        raise FitError("unit, frequency and reference period must be positive")
    return ref_period * unit_hz / f_mid_hz * 1e12


def bank_setting(unit_edge, target, low, high):
    """Bank code nearest the target edge step, held to low..high."""
    if not unit_edge > 0 or not target > 0:
        raise FitError("unit edge and target must be positive")
    return int(min(high, max(low, math.floor(target / unit_edge + 0.5))))


def edge_step_ps(setting, unit_edge, f_mid_hz, frequency):
    """Edge step of a bank setting at a frequency inside the band.

    The bank moves the period by a fixed amount, so the step grows in
    proportion to the frequency from its value at the band's middle.
    """
    if f_mid_hz <= 0 or frequency <= 0:
        raise FitError("frequencies must be positive")
    return setting * unit_edge * frequency / f_mid_hz


def linear_drift(times, values):
    """Slope of a straight line through (time, value) and its standard error.

    The error comes from the scatter about the line, so a wander that a
    short window cannot resolve widens it.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or len(times) < 3:
        raise FitError("need at least three (time, value) pairs")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise FitError("times and values must be finite")
    spread = np.sum((times - times.mean()) ** 2)
    if spread <= 0:
        raise FitError("times must differ")
    slope = np.sum((times - times.mean()) * (values - values.mean())) / spread
    residual = values - values.mean() - slope * (times - times.mean())
    return float(slope), float(math.sqrt(np.sum(residual ** 2) / (len(times) - 2) / spread))


def spread_pct(values):
    """Worst deviation from the mean, in percent of the mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise FitError("need a 1-D list of finite values")
    mean = values.mean()
    if mean <= 0:
        raise FitError("mean must be positive")
    return float(100.0 * np.max(np.abs(values - mean)) / mean)


# ---------------------------------------------------------------------------
# Band table
# ---------------------------------------------------------------------------

BAND_TABLE_COLUMNS = ("band", "f_mid_hz", "fine_lsb_hz", "band_step_hz", "unit_hz",
                      "unit_edge_ps", "in_use")


def band_table(fits, unit_hz, low, high, ref_period):
    """One row a band: middle frequency, fine LSB, band step and bank unit.

    fits maps every band from 0 up to a BandFit, unit_hz maps every band to
    its bank unit at fine code MID_CODE. The band step of the top band is
    None. A band is in use when its span reaches into low..high.
    """
    bands = sorted(fits)
    if not bands or bands != list(range(len(bands))):
        raise FitError("bands must run from 0 without a gap")
    if set(unit_hz) != set(bands):
        raise FitError("a bank unit is needed for every band")
    middles = [float(fits[band].frequency(MID_CODE)) for band in bands]
    rows = []
    for band, middle in zip(bands, middles):
        step = middles[band + 1] - middle if band + 1 < len(bands) else None
        if step is not None and step <= 0:
            raise FitError("band %d is not faster than band %d" % (band + 1, band))
        rows.append(dict(band=band, f_mid_hz=middle, fine_lsb_hz=fits[band].lsb(middle),
                         band_step_hz=step, unit_hz=unit_hz[band],
                         unit_edge_ps=unit_edge_ps(unit_hz[band], middle, ref_period),
                         in_use=int(reaches(fits[band].span(), low, high))))
    return rows


def write_band_table(path, rows):
    """band_table.csv with a header line and one row a band."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(BAND_TABLE_COLUMNS)
        for row in rows:
            step = "" if row["band_step_hz"] is None else "%.9e" % row["band_step_hz"]
            writer.writerow([row["band"], "%.9e" % row["f_mid_hz"], "%.9e" % row["fine_lsb_hz"],
                             step, "%.9e" % row["unit_hz"], "%.6f" % row["unit_edge_ps"],
                             row["in_use"]])
