# ===========================================================================
# test_dco_bench.py   code pins, sequences and steps of the dco bench
# ===========================================================================
from pathlib import Path

import numpy as np
import pytest

from mamspineclock import dcobench as dco
from mamspineclock import dcofit, spice

PERIOD = 200e-12


# ---------------------------------------------------------------------------
# Code pins
# ---------------------------------------------------------------------------

def test_pins_follow_the_dco_port_order():
    assert dco.CODE_PINS[:6] == ["band5", "band4", "band3", "band2", "band1", "band0"]
    assert dco.CODE_PINS[-4:] == ["prop3", "prop2", "prop1", "prop0"]
    assert dco.CODE_PINS[6:16] == ["fine%d" % bit for bit in range(9, -1, -1)]
    assert len(dco.CODE_PINS) == 20


def test_bank_code_is_binary_with_prop3_on_top():
    levels = dco.pin_levels(40, 256, 8)
    assert [levels["prop%d" % bit] for bit in (3, 2, 1, 0)] == [1, 0, 0, 0]
    levels = dco.pin_levels(40, 513, 5)
    assert [levels["prop%d" % bit] for bit in (3, 2, 1, 0)] == [0, 1, 0, 1]
    assert levels["fine9"] == 1 and levels["fine8"] == 0 and levels["fine0"] == 1
    assert levels["band5"] == 1 and levels["band3"] == 1


@pytest.mark.parametrize("code", [(64, 0, 0), (0, 1024, 0), (0, -1, 0), (0, 0, 16), (0, 0, -1)])
def test_codes_out_of_range_are_refused(code):
    with pytest.raises(ValueError):
        dco.pin_levels(*code)


# ---------------------------------------------------------------------------
# Tuning-curve staircase
# ---------------------------------------------------------------------------

def staircase_wave(periods, changes, stop, step=0.5e-12):
    """Sine that runs at periods[k] from change k on, drawing k + 1 uA."""
    time = np.arange(0.0, stop, step)
    bounds = [0.0] + list(changes) + [stop]
    phase, current = np.zeros_like(time), np.zeros_like(time)
    start_phase = 0.0
    for index, period in enumerate(periods):
        inside = (time >= bounds[index]) & (time < bounds[index + 1])
        phase[inside] = start_phase + (time[inside] - bounds[index]) / period
        current[inside] = (index + 1) * 1e-6
        start_phase += (bounds[index + 1] - bounds[index]) / period
    out = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    return time, out, current


def test_staircase_reads_each_code_known_answer():
    periods = (200e-12, 190e-12)
    changes, stop = dco.staircase(200e-12, 2)
    assert changes == [pytest.approx(6 * 200e-12 * dco.TIME_MARGIN, rel=1e-5)]
    time, out, current = staircase_wave(periods, changes, stop)
    found = dco.staircase_figures(time, out, current, 0.35, changes)
    assert [item[0] for item in found] == [pytest.approx(1 / period, rel=1e-4) for period in periods]
    assert [item[2] for item in found] == [pytest.approx(1e-6), pytest.approx(2e-6)]


def test_staircase_keeps_the_order_of_the_codes():
    periods = (190e-12, 200e-12)
    changes, stop = dco.staircase(200e-12, 2)
    found = dco.staircase_figures(*staircase_wave(periods, changes, stop), 0.35, changes)
    assert found[0][0] > found[1][0]


def test_staircase_too_slow_for_its_schedule_fails():
    changes, stop = dco.staircase(200e-12, 2)
    time, out, current = staircase_wave((200e-12, 320e-12), changes, stop)
    with pytest.raises(spice.SimulationError):
        dco.staircase_figures(time, out, current, 0.35, changes)


def test_staircase_without_edges_fails():
    changes, stop = dco.staircase(200e-12, 2)
    time = np.arange(0.0, stop, 1e-12)
    with pytest.raises(spice.SimulationError):
        dco.staircase_figures(time, np.zeros_like(time), np.zeros_like(time), 0.35, changes)


def test_code_sources_step_only_the_pins_that_change():
    codes = [dco.pin_levels(40, 0, 0), dco.pin_levels(40, 511, 0)]
    sources = dco.code_sources(0.7, codes, [1e-9])
    assert sources["band5"] == "0.7" and sources["prop0"] == "0"
    assert sources["fine0"] == "pwl(0 0 1e-09 0 1.02e-09 0.7)"
    with pytest.raises(ValueError):
        dco.code_sources(0.7, codes, [])


def test_band_line_through_two_codes_known_answer():
    a, b = 190e-12, -30e-15
    fit = dco.band_line((0, 511), (1 / a, 1 / (a + 511 * b)), (1e3, 1e3))
    assert fit.a == pytest.approx(a, rel=1e-9) and fit.b == pytest.approx(b, rel=1e-9)
    assert fit.b_error > 0


@pytest.mark.parametrize("frequencies", [(5.4e9, 5.2e9), (5.4e9, float("nan")), (0.0, 5.2e9)])
def test_band_line_refuses_a_falling_or_garbled_curve(frequencies):
    with pytest.raises(dcofit.FitError):
        dco.band_line((0, 511), frequencies, (1e3, 1e3))


# ---------------------------------------------------------------------------
# Sequences
# ---------------------------------------------------------------------------

def test_drift_sequence_brackets_the_bank_and_ends_on_the_carry():
    segments = dco.sequence(True)
    assert [prop for fine, prop, _ in segments[:11]] == [0, 1, 0, 2, 0, 4, 0, 8, 0, 15, 0]
    assert [fine for fine, _, _ in segments[11:]] == [513, 512, 514, 512, 255, 256, 511, 512]
    short = dco.sequence(False)
    assert [(fine, prop) for fine, prop, _ in short] == [(512, 0), (512, 15), (512, 0), (511, 0), (512, 0)]


def test_schedule_holds_the_drift_span_after_the_carry():
    segments = dco.sequence(True)
    times, stop = dco.schedule(segments, PERIOD, True)
    assert times[0] == (0.0, dco.START_CYCLES * PERIOD)
    assert times[1][0] == pytest.approx(times[0][1])
    carry = times[-1][0]
    assert times[-1][1] - carry == pytest.approx(dco.DRIFT_SPAN + 2 * PERIOD)
    assert stop >= times[-1][1]
    assert float("%.4g" % stop) == stop


def sequence_results(unit, lsb, drift=0.0):
    """Segment results of a DCO whose bank and fine steps are known."""
    found = []
    for number, (fine, prop, _) in enumerate(dco.sequence(True)):
        time = number * 4e-9
        found.append((time, 5e9 + drift * time + (fine - 512) * lsb + prop * unit, 1e3))
    return list(zip(dco.sequence(True), found))


def test_bank_steps_known_answer_under_drift():
    steps = dco.bank_steps(sequence_results(76e3, 0.75e6, drift=2e12))
    assert sorted(steps) == [1, 2, 4, 8, 15]
    assert steps[8][0] == pytest.approx(8 * 76e3, rel=1e-6)
    assert steps[15][0] == pytest.approx(15 * 76e3, rel=1e-6)
    unit, _, weights = dcofit.bank_unit(steps, dco.PROP_BITS)
    assert unit == pytest.approx(76e3, rel=1e-6)


def test_carry_steps_in_lsb_keep_their_sign():
    fit = dcofit.BandFit(a=1 / 5e9, b=-0.75e6 / 25e18)
    steps = dco.carry_steps(sequence_results(76e3, 0.75e6), fit)
    assert steps[(511, 512)][0] == pytest.approx(1.0, rel=0.01)
    flipped = [((fine, prop, settle), (time, 2 * 5e9 - frequency, error))
               for (fine, prop, settle), (time, frequency, error) in sequence_results(76e3, 0.75e6)]
    assert dco.carry_steps(flipped, fit)[(511, 512)][0] == pytest.approx(-1.0, rel=0.01)


def test_fine_bit_steps_known_answer_under_drift():
    fit = dcofit.BandFit(a=1 / 5e9, b=-0.75e6 / 25e18)
    steps = dco.fine_bit_steps(sequence_results(76e3, 0.75e6, drift=2e12), fit)
    assert sorted(steps) == [1, 2]
    assert steps[1][0] == pytest.approx(1.0, rel=0.01)
    assert steps[2][0] == pytest.approx(2.0, rel=0.01)
    half = dco.fine_bit_steps(sequence_results(76e3, 0.375e6), fit)
    assert half[1][0] == pytest.approx(0.5, rel=0.01)


def test_fine_bit_steps_need_a_mid_scale_run_on_each_side():
    fit = dcofit.BandFit(a=1 / 5e9, b=-0.75e6 / 25e18)
    results = sequence_results(76e3, 0.75e6)
    index = [segment[0] for segment, _ in results].index(dco.PROP_FINE + 1)
    del results[index + 1]
    with pytest.raises(dco.spice.SimulationError):
        dco.fine_bit_steps(results, fit)


def test_bank_steps_need_a_reference_on_each_side():
    results = sequence_results(76e3, 0.75e6)
    opening = [item for item in results if item[0][1] != 0]
    with pytest.raises(dco.spice.SimulationError):
        dco.bank_steps(opening)


# ---------------------------------------------------------------------------
# Stop-time estimate
# ---------------------------------------------------------------------------

def corner_of(process, cscale, vdd=None, temp=None):
    nominal = {"tt": (0.70, 25.0), "ss": (0.665, 125.0), "ff": (0.735, -40.0)}[process]
    return spice.Corner(name="check", process=process, vdd=vdd or nominal[0],
                        temp=nominal[1] if temp is None else temp, rscale=cscale,
                        cscale=cscale, header=Path("h"), netlist=Path("n"), workdir=Path("w"))


def test_estimated_period_keeps_the_ci_corners():
    top = dco.PERIOD_TOP + dco.PERIOD_STEP * (dco.BANDS - 1)
    assert dco.estimated_period(corner_of("tt", 1.0), 0) == pytest.approx(top)
    assert dco.estimated_period(corner_of("ss", 1.2), 0) == pytest.approx(top * 1.65)
    assert dco.estimated_period(corner_of("ff", 0.8), 0) == pytest.approx(top * 0.6)


def test_estimated_period_follows_the_passives_at_a_crossing():
    slow = dco.estimated_period(corner_of("ff", 1.2), 0)
    assert slow == pytest.approx(dco.estimated_period(corner_of("ff", 0.8), 0) * 1.5)
    fast = dco.estimated_period(corner_of("ss", 0.8), 63)
    assert fast == pytest.approx(dco.PERIOD_TOP * 1.65 * 0.8 / 1.2)


def test_estimated_period_grows_at_a_slower_supply_and_temperature():
    top = dco.PERIOD_TOP + dco.PERIOD_STEP * (dco.BANDS - 1)
    hot = dco.estimated_period(corner_of("ff", 0.8, vdd=0.665, temp=125.0), 0)
    assert hot == pytest.approx(top * 0.6 * (0.735 / 0.665) ** 1.5 * (1 + 0.0015 * 165))
    # a faster crossing keeps the CI corner's estimate
    cold = dco.estimated_period(corner_of("ss", 1.2, temp=-40.0), 0)
    assert cold == pytest.approx(top * 1.65)
