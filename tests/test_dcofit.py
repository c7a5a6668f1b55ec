# ===========================================================================
# test_dcofit.py   known-answer checks of the DCO fit
# ===========================================================================
import csv
import math

import numpy as np
import pytest

from mamspineclock import dcofit

CODES = np.array([0, 256, 512, 768, 1023])

# Band b: period 180 ps at code 0 minus 5 ps a band, 12 ps over the codes.
PERIOD_ZERO = 180e-12
PERIOD_BAND = 5e-12
PERIOD_FINE = -12e-12 / 1023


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
    assert high == pytest.approx(1 / (PERIOD_ZERO + 1023 * PERIOD_FINE), rel=1e-9)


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
    target = float(fits[3].frequency(511.5))
    band, fine = dcofit.preset(fits, target)
    assert band == 3
    assert fine in (511, 512)
    assert float(fits[band].frequency(fine)) == pytest.approx(target, rel=1e-4)


def test_preset_lands_on_target_between_band_centres():
    fits = fits_of(range(6))
    target = float(fits[2].frequency(960))
    band, fine = dcofit.preset(fits, target)
    # band 3 is 5 ps faster, which is 426 codes lower
    assert band == 3
    assert fine == round(fits[3].code(target))
    assert abs(fine - 511.5) < abs(960 - 511.5)


def test_preset_out_of_range_is_refused():
    fits = fits_of(range(3))
    with pytest.raises(dcofit.FitError):
        dcofit.preset(fits, 1e12)


# ---------------------------------------------------------------------------
# Proportional bank
# ---------------------------------------------------------------------------

def test_bracketed_step_cancels_linear_drift():
    # reference drifts 30 kHz over 10 ns, segment 75 kHz above it at 4 ns
    before, after = (1e-9, 5.00e9, 1e3), (11e-9, 5.00e9 + 30e3, 1e3)
    segment = (5e-9, 5.00e9 + 12e3 + 75e3, 1e3)
    step, resolution = dcofit.bracketed_step(before, after, segment)
    assert step == pytest.approx(75e3, abs=1e-3)
    assert resolution == pytest.approx(math.sqrt(1e6 + (0.6e3) ** 2 + (0.4e3) ** 2 + 15e3 ** 2))


def test_bracketed_step_keeps_sign():
    before, after = (0.0, 6e9, 0.0), (2e-9, 6e9, 0.0)
    step, _ = dcofit.bracketed_step(before, after, (1e-9, 6e9 - 40e3, 0.0))
    assert step == pytest.approx(-40e3)


@pytest.mark.parametrize("segment", [
    (12e-9, 5e9, 1e3),
    (5e-9, float("nan"), 1e3),
    (5e-9, 5e9, -1.0),
    (5e-9, 5e9),
])
def test_bracketed_step_refuses_garbled_runs(segment):
    with pytest.raises(dcofit.FitError):
        dcofit.bracketed_step((1e-9, 5e9, 1e3), (11e-9, 5e9, 1e3), segment)


def test_bank_unit_from_full_scale_and_bit_weights():
    unit = 70e3
    steps = {code: (code * unit, 3e3) for code in (1, 2, 4, 8, 15)}
    found, resolution, weights = dcofit.bank_unit(steps, 4)
    assert found == pytest.approx(unit)
    assert resolution == pytest.approx(3e3 / 15)
    assert [weights[bit][0] for bit in range(4)] == pytest.approx([1, 2, 4, 8])


def test_bank_unit_shows_a_bit_of_double_weight():
    steps = {1: (70e3, 1e3), 2: (280e3, 1e3), 15: (15 * 70e3, 1e3)}
    _, _, weights = dcofit.bank_unit(steps, 4)
    assert weights[1][0] == pytest.approx(4.0)
    assert weights[0][0] == pytest.approx(1.0)


@pytest.mark.parametrize("steps", [
    {1: (70e3, 1e3), 8: (560e3, 1e3)},
    {15: (-1.05e6, 1e3)},
    {15: (float("nan"), 1e3)},
    {15: (1.05e6, 1e3), 1: (float("inf"), 1e3)},
])
def test_bank_unit_refuses_missing_or_garbled_steps(steps):
    with pytest.raises(dcofit.FitError):
        dcofit.bank_unit(steps, 4)


def test_unit_edge_known_answer():
    # 75 kHz at 5 GHz over a 4 ns cycle is 0.06 ps
    assert dcofit.unit_edge_ps(75e3, 5e9, 4e-9) == pytest.approx(0.06)
    assert dcofit.unit_edge_ps(150e3, 5e9, 4e-9) == pytest.approx(0.12)


@pytest.mark.parametrize("unit_edge, expected", [
    (0.06, 8),       # 7.5 rounds up
    (0.0645, 7),
    (0.2, 4),        # 2 is held at the low end
    (0.02, 15),      # 22 is held at the high end
])
def test_bank_setting_rounds_and_clamps(unit_edge, expected):
    assert dcofit.bank_setting(unit_edge, 0.45, 4, 15) == expected


def test_bank_setting_refuses_a_negative_unit():
    with pytest.raises(dcofit.FitError):
        dcofit.bank_setting(-0.06, 0.45, 4, 15)


def test_edge_step_grows_with_frequency_inside_the_band():
    assert dcofit.edge_step_ps(8, 0.06, 5.5e9, 5.5e9) == pytest.approx(0.48)
    assert dcofit.edge_step_ps(8, 0.06, 5.5e9, 5.0e9) == pytest.approx(0.48 * 5.0 / 5.5)
    with pytest.raises(dcofit.FitError):
        dcofit.edge_step_ps(8, 0.06, 0.0, 5.0e9)


def test_spread_is_worst_deviation_from_the_mean():
    assert dcofit.spread_pct([0.40, 0.45, 0.50, 0.45]) == pytest.approx(100 * 0.05 / 0.45)
    assert dcofit.spread_pct([0.45, 0.45]) == 0.0
    with pytest.raises(dcofit.FitError):
        dcofit.spread_pct([])
    with pytest.raises(dcofit.FitError):
        dcofit.spread_pct([0.4, float("nan")])


# ---------------------------------------------------------------------------
# Band table
# ---------------------------------------------------------------------------

def test_band_table_rows_and_file(tmp_path):
    fits = fits_of(range(4))
    units = {band: 0.1 * fits[band].lsb(float(fits[band].frequency(512))) for band in range(4)}
    middle = [float(fits[band].frequency(512)) for band in range(4)]
    rows = dcofit.band_table(fits, units, middle[1], middle[2], 4e-9)
    assert [row["band"] for row in rows] == [0, 1, 2, 3]
    assert rows[1]["band_step_hz"] == pytest.approx(middle[2] - middle[1])
    assert rows[3]["band_step_hz"] is None
    assert rows[2]["unit_edge_ps"] == pytest.approx(4000 * units[2] / middle[2])
    assert rows[2]["fine_lsb_hz"] == pytest.approx(abs(PERIOD_FINE) * middle[2] ** 2)
    assert [row["in_use"] for row in rows] == [1, 1, 1, 1]

    path = tmp_path / "band_table.csv"
    dcofit.write_band_table(path, rows)
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    assert tuple(lines[0]) == dcofit.BAND_TABLE_COLUMNS
    assert len(lines) == 5
    assert lines[4][3] == ""
    assert float(lines[2][5]) == pytest.approx(rows[1]["unit_edge_ps"], rel=1e-5)


def test_band_table_marks_bands_outside_the_range():
    fits = fits_of(range(12))
    units = {band: 50e3 for band in range(12)}
    low = float(fits[11].frequency(0))
    rows = dcofit.band_table(fits, units, low, 2 * low, 4e-9)
    assert rows[0]["in_use"] == 0
    assert rows[11]["in_use"] == 1


def test_band_table_refuses_gaps_and_missing_units():
    fits = fits_of([0, 1, 3])
    with pytest.raises(dcofit.FitError):
        dcofit.band_table(fits, {0: 1.0, 1: 1.0, 3: 1.0}, 1e9, 1e10, 4e-9)
    fits = fits_of(range(3))
    with pytest.raises(dcofit.FitError):
        dcofit.band_table(fits, {0: 1.0, 1: 1.0}, 1e9, 1e10, 4e-9)


def test_linear_drift_known_slope_and_sign():
    times = np.arange(10) * 5e-9
    slope, error = dcofit.linear_drift(times, 5e9 - 2e12 * times)
    assert slope == pytest.approx(-2e12)
    assert error == pytest.approx(0.0, abs=1e-3)
    slope, _ = dcofit.linear_drift(times, 5e9 + 4e12 * times)
    assert slope == pytest.approx(4e12)


def test_linear_drift_error_grows_with_scatter():
    times = np.arange(8) * 5e-9
    wander = np.array([1, -1, 1, -1, 1, -1, 1, -1]) * 10e3
    _, quiet = dcofit.linear_drift(times, 5e9 + wander / 10)
    _, noisy = dcofit.linear_drift(times, 5e9 + wander)
    assert noisy == pytest.approx(10 * quiet)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1e-9], [5e9, 5e9]),
    ([0.0, 0.0, 0.0], [5e9, 5e9, 5e9]),
    ([0.0, 1e-9, 2e-9], [5e9, float("nan"), 5e9]),
    ([0.0, 1e-9, 2e-9], [5e9, 5e9]),
])
def test_linear_drift_refuses_garbled_input(times, values):
    with pytest.raises(dcofit.FitError):
        dcofit.linear_drift(times, values)
