# ===========================================================================
# dcofit.py   DCO tuning fit and preset codes
# ===========================================================================
import math

import numpy as np

FINE_CODES = 512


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
