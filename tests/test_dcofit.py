# ===========================================================================
# test_dcofit.py   known-answer checks of the DCO fit
# ===========================================================================
import numpy as np
import pytest

from mamspineclock import dcofit

CODES = np.array([0, 128, 256, 384, 511])

# Band b: period 180 ps at code 0 minus 5 ps a band, 12 ps over the codes.
PERIOD_ZERO = 180e-12
PERIOD_BAND = 5e-12
PERIOD_FINE = -12e-12 / 511


def band_frequencies(band, codes=CODES):
    return 1.0 / (PERIOD_ZERO - band * PERIOD_BAND + PERIOD_FINE * np.asarray(codes))


def fits_of(bands):
    return {band: dcofit.fit_band(CODES, band_frequencies(band)) for band in bands}


# ---------------------------------------------------------------------------
# Fit of one band
# ---------------------------------------------------------------------------

def test_fit_recovers_period_line():
    fit = dcofit.fit_band(CODES, band_frequencies(0))
    assert fit.a == pytest.approx(PERIOD_ZERO, rel=1e-9)
    assert fit.b == pytest.approx(PERIOD_FINE, rel=1e-9)


def test_lsb_grows_as_frequency_squared():
    fit = dcofit.fit_band(CODES, band_frequencies(0))
    assert fit.lsb(6e9) == pytest.approx(abs(PERIOD_FINE) * 36e18, rel=1e-9)
    assert fit.lsb(6e9) / fit.lsb(3e9) == pytest.approx(4.0, rel=1e-9)


def test_code_inverts_frequency():
    fit = dcofit.fit_band(CODES, band_frequencies(2))
    assert fit.code(float(fit.frequency(300))) == pytest.approx(300, abs=1e-6)


def test_span_is_low_then_high():
    low, high = dcofit.fit_band(CODES, band_frequencies(0)).span()
    assert low == pytest.approx(1 / PERIOD_ZERO, rel=1e-9)
    assert high == pytest.approx(1 / (PERIOD_ZERO + 511 * PERIOD_FINE), rel=1e-9)


def test_slope_error_from_frequency_errors():
    # one frequency error at both ends moves the slope by a known amount
    frequencies = band_frequencies(0)
    errors = np.full(len(CODES), 50e3)
    fit = dcofit.fit_band(CODES, frequencies, errors)
    spread = CODES - CODES.mean()
    expected = np.sqrt(np.sum((spread * errors / frequencies ** 2) ** 2)) / np.sum(spread ** 2)
    assert fit.b_error == pytest.approx(expected, rel=1e-9)
    assert fit.lsb_error(6e9) == pytest.approx(expected * 36e18, rel=1e-9)


def test_falling_curve_is_refused():
    with pytest.raises(dcofit.FitError):
        dcofit.fit_band(CODES, band_frequencies(0)[::-1])


@pytest.mark.parametrize("codes, frequencies", [
    ([0, 511], [5e9, 6e9]),
    ([0, 0, 0], [5e9, 5e9, 5e9]),
    ([0, 128, 256], [5e9, float("nan"), 6e9]),
    ([0, 128, 256], [5e9, -1.0, 6e9]),
    ([0, 128, 256], [5e9, 6e9]),
])
def test_garbled_input_is_refused(codes, frequencies):
    with pytest.raises(dcofit.FitError):
        dcofit.fit_band(codes, frequencies)


# ---------------------------------------------------------------------------
# Overlap
# ---------------------------------------------------------------------------

def test_overlap_of_known_spans():
    assert dcofit.overlap_pct((5.0, 6.0), (5.5, 6.5)) == pytest.approx(50.0)
    assert dcofit.overlap_pct((5.5, 6.5), (5.0, 6.0)) == pytest.approx(50.0)
    assert dcofit.overlap_pct((5.0, 6.0), (5.8, 7.0)) == pytest.approx(20.0)
    assert dcofit.overlap_pct((5.0, 6.0), (6.2, 7.0)) == pytest.approx(-25.0)


def test_least_overlap_picks_worst_pair_either_order():
    spans = {0: (4.0e9, 5.2e9), 1: (5.0e9, 6.0e9), 2: (5.5e9, 6.6e9)}

    class Fixed:
        def __init__(self, span):
            self._span = span

        def span(self):
            return self._span

    fits = {band: Fixed(span) for band, span in spans.items()}
    pct, band = dcofit.least_overlap(fits, 5.0e9, 6.5e9)
    assert band == 0
    assert pct == pytest.approx(100 * 0.2 / 1.0)

    spans = {0: (4.0e9, 5.6e9), 1: (5.0e9, 6.0e9), 2: (5.9e9, 6.6e9)}
    fits = {band: Fixed(span) for band, span in spans.items()}
    pct, band = dcofit.least_overlap(fits, 5.0e9, 6.5e9)
    assert band == 1
    assert pct == pytest.approx(100 * 0.1 / 0.7)


def test_bands_outside_range_are_skipped():
    fits = fits_of(range(4))
    low = min(fit.span()[0] for fit in fits.values())
    with pytest.raises(dcofit.FitError):
        dcofit.least_overlap(fits, 2 * low * 10, 3 * low * 10)


def test_gap_in_bands_is_refused():
    fits = fits_of([0, 2])
    with pytest.raises(dcofit.FitError):
        dcofit.least_overlap(fits, 1e9, 10e9)


# ---------------------------------------------------------------------------
# Preset codes
# ---------------------------------------------------------------------------

def test_preset_picks_code_nearest_mid_scale():
    fits = fits_of(range(6))
    target = float(fits[3].frequency(255.5))
    band, fine = dcofit.preset(fits, target)
    assert band == 3
    assert fine in (255, 256)
    assert float(fits[band].frequency(fine)) == pytest.approx(target, rel=1e-4)


def test_preset_lands_on_target_between_band_centres():
    fits = fits_of(range(6))
    target = float(fits[2].frequency(480))
    band, fine = dcofit.preset(fits, target)
    # band 3 is 5 ps faster, which is 213 codes lower
    assert band == 3
    assert fine == round(fits[3].code(target))
    assert abs(fine - 255.5) < abs(480 - 255.5)


def test_preset_out_of_range_is_refused():
    fits = fits_of(range(3))
    with pytest.raises(dcofit.FitError):
        dcofit.preset(fits, 1e12)
