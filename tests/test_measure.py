# ===========================================================================
# test_measure.py   known-answer checks of the measurements
# ===========================================================================
import math

import numpy as np
import pytest

from mamspineclock import measure

F_CLOCK = 6.0e9
T_CLOCK = 1 / F_CLOCK


def square_wave(frequency, duty, delay=0.0, periods=20, edge=5e-12, step=0.1e-12, high=0.7):
    """Trapezoid clock with its 50 % crossings at exact times."""
    period = 1 / frequency
    corners_t, corners_v = [], []
    for k in range(-1, periods + 1):
        rise = delay + k * period
        fall = rise + duty / 100 * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, high, high, 0.0]
    time = np.arange(0, periods * period, step)
    return time, np.interp(time, corners_t, corners_v)


def jittered_edges(count, amplitude, tone, phase=0.0, delay=0.0):
    ideal = delay + np.arange(count) * T_CLOCK
    return ideal + amplitude * np.sin(2 * math.pi * tone * ideal + phase)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossings_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.2, 1.0, 0.4, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1.375])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([2.0 + 0.5 / 0.6])


def test_rise_and_fall_are_not_swapped():
    time, value = square_wave(F_CLOCK, 30, delay=20e-12, periods=4)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    expected = 20e-12 + np.arange(4) * T_CLOCK
    assert rises == pytest.approx(expected, abs=1e-15)
    assert falls == pytest.approx(expected + 0.3 * T_CLOCK, abs=1e-15)


def test_sample_on_the_level_counts_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(ValueError, match="lengths differ"):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# ---------------------------------------------------------------------------
# Frequency
# ---------------------------------------------------------------------------

def test_frequency_of_a_clean_clock():
    edges = 3e-12 + np.arange(100) * T_CLOCK
    assert measure.frequency(edges) == pytest.approx(F_CLOCK, rel=1e-9)
    assert measure.periods(edges) == pytest.approx(np.full(99, T_CLOCK), rel=1e-9)


def test_frequency_weighs_every_edge():
    count, late = 11, 1e-12
    edges = np.arange(count) * T_CLOCK
    edges[-1] += late

    # Least squares moves the period by late * (n - 1 - mean) / sum((k - mean)^2).
    index = np.arange(count)
    period = T_CLOCK + late * (count - 1 - index.mean()) / np.sum((index - index.mean()) ** 2)
    assert measure.frequency(edges) == pytest.approx(1 / period, rel=1e-9)
    assert 1 / period != pytest.approx((count - 1) / (edges[-1] - edges[0]), rel=1e-6)


def test_frequency_resolution_follows_edge_jitter():
    rng = np.random.default_rng(7)
    count, sigma = 2000, 1e-12
    edges = np.arange(count) * T_CLOCK + rng.normal(0, sigma, count)
    expected = sigma * math.sqrt(12 / count ** 3) / T_CLOCK ** 2
    assert measure.frequency(edges) == pytest.approx(F_CLOCK, abs=5 * expected)
    assert measure.frequency_resolution(edges) == pytest.approx(expected, rel=0.1)


def test_frequency_resolution_of_a_perfect_clock_is_zero():
    edges = np.arange(50) * T_CLOCK
    assert measure.frequency_resolution(edges) == pytest.approx(0, abs=1e-3)


# ---------------------------------------------------------------------------
# Duty cycle
# ---------------------------------------------------------------------------

def test_duty_cycle_of_a_30_percent_clock():
    time, value = square_wave(F_CLOCK, 30, delay=40e-12)
    assert measure.duty_cycle(time, value, 0.35) == pytest.approx(30.0, abs=0.01)
    cycles = measure.duty_cycles(time, value, 0.35)
    assert len(cycles) == 19
    assert np.allclose(cycles, 30.0, atol=0.01)


def test_duty_cycle_of_the_inverted_clock():
    time, value = square_wave(F_CLOCK, 30, delay=40e-12)
    assert measure.duty_cycle(time, 0.7 - value, 0.35) == pytest.approx(70.0, abs=0.01)


def test_duty_cycle_needs_a_whole_period():
    time, value = square_wave(F_CLOCK, 50, delay=40e-12, periods=1)
    with pytest.raises(ValueError, match="no whole period"):
        measure.duty_cycle(time, value, 0.35)


def test_runt_pulse_is_its_own_period():
    time, value = square_wave(F_CLOCK, 40, delay=40e-12, periods=3)
    runt = (time > 140e-12) & (time < 156.7e-12)
    value[runt] = 0.7
    cycles = measure.duty_cycles(time, value, 0.35)
    assert cycles == pytest.approx([66.7, 25.0, 40.0], abs=0.2)


def test_pulse_widths():
    time, value = square_wave(F_CLOCK, 30, delay=40e-12, periods=3)
    high, low = measure.pulse_widths(time, value, 0.35)
    assert high == pytest.approx(np.full(3, 0.3 * T_CLOCK), abs=1e-15)
    assert low == pytest.approx(np.full(2, 0.7 * T_CLOCK), abs=1e-15)
    runt = (time > 140e-12) & (time < 156.7e-12)
    value[runt] = 0.7
    high, _ = measure.pulse_widths(time, value, 0.35)
    assert np.min(high) == pytest.approx(16.7e-12, abs=0.2e-12)


# ---------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------

def test_tie_sign_and_size():
    edges = np.arange(10) * T_CLOCK
    edges[5] += 1e-12
    errors = measure.tie(edges, period=T_CLOCK)
    assert errors[5] == pytest.approx(0.9e-12, rel=1e-6)
    assert errors[0] == pytest.approx(-0.1e-12, rel=1e-6)


def test_tie_of_sinusoidal_jitter():
    edges = jittered_edges(600, 2e-12, 100e6)
    errors = measure.tie(edges)
    assert np.max(np.abs(errors)) == pytest.approx(2e-12, rel=0.02)


def test_sine_amplitude_with_offset_and_trend():
    time = np.sort(np.random.default_rng(3).uniform(0, 50e-9, 400))
    value = 0.3 + 2e6 * time + 1.5 * np.cos(2 * math.pi * 100e6 * time + 0.7)
    amplitude, phase = measure.sine_amplitude(time, value, 100e6)
    assert amplitude == pytest.approx(1.5, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)
    _, phase = measure.sine_amplitude(time, 1.5 * np.cos(2 * math.pi * 100e6 * time - 0.7), 100e6)
    assert phase == pytest.approx(-0.7, abs=1e-9)


def test_sine_amplitude_needs_a_whole_tone_period():
    time = np.linspace(0, 5e-9, 50)
    with pytest.raises(ValueError, match="less than one period"):
        measure.sine_amplitude(time, np.sin(2 * math.pi * 100e6 * time), 100e6)


@pytest.mark.parametrize("gain", [1.1, 0.5])
def test_jitter_transfer_of_a_known_gain(gain):
    edges_in = jittered_edges(600, 2e-12, 100e6)
    edges_out = jittered_edges(600, gain * 2e-12, 100e6, phase=-0.4, delay=55e-12)
    assert measure.jitter_transfer(edges_in, edges_out, 100e6) == pytest.approx(gain, rel=1e-6)


def test_jitter_transfer_drops_settling_edges():
    edges_in = jittered_edges(600, 2e-12, 100e6)
    edges_out = jittered_edges(600, 2.2e-12, 100e6, delay=55e-12)
    edges_out += 30e-12 * np.exp(-np.arange(600) / 4.0)
    assert measure.jitter_transfer(edges_in, edges_out, 100e6, settle=60) == pytest.approx(1.1, rel=1e-4)


def test_jitter_transfer_rejects_lost_edges():
    edges_in = jittered_edges(600, 2e-12, 100e6)
    with pytest.raises(ValueError, match="periods differ"):
        measure.jitter_transfer(edges_in, edges_in[::2], 100e6)


# ---------------------------------------------------------------------------
# Tone gain at a loop's own jitter
# ---------------------------------------------------------------------------

T_REF = 4e-9
TONE = 20e6
SEGMENT = 250


def tone_record(gain, count=8000, amplitude=0.4e-12, lag=0.6, noise=0.0, seed=7):
    """Stimulus and response of a known gain, with white noise and a drift."""
    time = 3e-9 + np.arange(count) * T_REF
    stimulus = amplitude * np.sin(2 * math.pi * TONE * time)
    response = gain * amplitude * np.sin(2 * math.pi * TONE * time - lag) + 2e-12 + 1e-6 * time
    response += np.random.default_rng(seed).normal(0.0, noise, count)
    return time, stimulus, response


@pytest.mark.parametrize("gain", [0.4, 0.8, -0.6])
def test_segment_ratios_of_a_known_gain(gain):
    time, stimulus, response = tone_record(gain)
    ratios = measure.segment_ratios(time, stimulus, response, TONE, SEGMENT)
    assert len(ratios) == 32
    assert np.mean(ratios) == pytest.approx(gain * np.exp(-0.6j), rel=1e-6)
    value, error = measure.mean_gain(ratios)
    assert value == pytest.approx(abs(gain), rel=1e-6)
    assert error < 1e-6 * abs(gain)


def test_gain_error_follows_white_noise():
    sigma, amplitude, count = 0.8e-12, 0.4e-12, 8000
    found = []
    for seed in range(6):
        time, stimulus, response = tone_record(0.5, count, amplitude, noise=sigma, seed=seed)
        found.append(measure.mean_gain(measure.segment_ratios(time, stimulus, response,
                                                              TONE, SEGMENT)))
    gains, errors = np.array(found).T
    expected = sigma / amplitude * math.sqrt(2 / count)
    assert np.mean(errors) == pytest.approx(expected, rel=0.15)
    assert np.all(np.abs(gains - 0.5) < 4 * expected)
    assert np.std(gains) == pytest.approx(expected, rel=0.6)


def test_doubled_gain_reads_double_through_the_noise():
    readings = [measure.mean_gain(measure.segment_ratios(
        *tone_record(gain, noise=0.3e-12, seed=2), TONE, SEGMENT))[0] for gain in (0.35, 0.7)]
    assert readings[1] / readings[0] == pytest.approx(2.0, rel=0.05)


def test_segment_ratios_refuse_bad_records():
    time, stimulus, response = tone_record(0.5)
    with pytest.raises(ValueError, match="segments"):
        measure.segment_ratios(time[:1500], stimulus[:1500], response[:1500], TONE, SEGMENT)
    with pytest.raises(ValueError, match="whole number"):
        measure.segment_ratios(time, stimulus, response, 21.5e6, SEGMENT)
    with pytest.raises(ValueError, match="lengths differ"):
        measure.segment_ratios(time, stimulus[:-1], response, TONE, SEGMENT)
    with pytest.raises(ValueError, match="no stimulus tone"):
        measure.segment_ratios(time, 0 * stimulus, response, TONE, SEGMENT)
    response[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        measure.segment_ratios(time, stimulus, response, TONE, SEGMENT)
    with pytest.raises(ValueError):
        measure.mean_gain([0.5, 0.6, 0.4])


def noise_record(response, count=6000, seed=4):
    """Known noise and its filtered copy, with the noise's earlier samples ahead."""
    taps = len(response)
    noise = np.random.default_rng(seed).normal(0.0, 1e-3, count + taps - 1)
    value = np.convolve(noise, response)[taps - 1:count + taps - 1]
    return 3e-9 + np.arange(count) * T_REF, value, noise


def test_noise_response_keeps_its_sign():
    response = np.array([-4e-9, -2e-9, 1e-9, 0.0, 0.5e-9, 0.0, 0.0, 0.0])
    time, value, noise = noise_record(response)
    assert measure.noise_response(time, value, noise, 8) == pytest.approx(response, abs=1e-15)
    assert measure.noise_response(time, -value, noise, 8) == pytest.approx(-response, abs=1e-15)


def test_cancel_noise_leaves_the_tone_whole():
    response = np.array([-4e-9, -2e-9, 1e-9, 0.5e-9])
    time, value, noise = noise_record(response, count=8000)
    tone = 0.3e-12 * np.sin(2 * math.pi * TONE * time - 0.2)
    clean = measure.cancel_noise(time, value + tone, noise, 4, TONE)
    assert np.std(value) > 5 * np.std(tone)
    assert clean == pytest.approx(tone, abs=1e-18)


def test_noise_fit_refuses_a_short_or_misaligned_noise():
    time, value, noise = noise_record(np.array([1e-9, 0.5e-9]), count=400)
    with pytest.raises(ValueError, match="need"):
        measure.noise_response(time, value, noise[1:], 2)
    with pytest.raises(ValueError, match="samples for"):
        measure.noise_response(time, value, np.zeros(400 + 99), 100)


# ---------------------------------------------------------------------------
# Loop behaviour
# ---------------------------------------------------------------------------

def test_limit_cycle_period_known_answer():
    # periods of 4, 6 and 4 cycles
    decisions = [0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 0, 1, 1]
    assert measure.limit_cycle_period(decisions) == (pytest.approx(14 / 3), 6)
    assert measure.limit_cycle_period([1, 0] * 6) == (pytest.approx(2.0), 2)
    # the longest period is found in either order
    assert measure.limit_cycle_period([0, 1, 0, 0, 0, 0, 0, 1, 0, 1])[1] == 6
    assert measure.limit_cycle_period([0, 1, 0, 1, 0, 0, 0, 0, 0, 1])[1] == 6


@pytest.mark.parametrize("decisions", [[0, 1, 1, 1, 0, 0], [1, 1, 1], [], [0, 1, 2, 0, 1]])
def test_limit_cycle_period_refuses_short_or_garbled_series(decisions):
    with pytest.raises(ValueError):
        measure.limit_cycle_period(decisions)


def test_rises_counts_each_raise_once():
    assert measure.rises([0, 1, 1, 0, 0, 1, 0, 1, 1]) == 3
    assert measure.rises([1, 1, 0, 1]) == 2
    assert measure.rises([0, 0, 0]) == 0
    assert measure.rises([]) == 0


@pytest.mark.parametrize("flags", [[0, 2, 0], [0, 1, -1], ["x"], [0.5]])
def test_rises_refuses_a_value_that_is_no_flag(flags):
    with pytest.raises(ValueError):
        measure.rises(flags)


def test_longest_run():
    assert measure.longest_run([1, 1, -1, -1, -1, 1, 1]) == 3
    assert measure.longest_run([0, 1, 1, 1, 1]) == 4
    assert measure.longest_run([5]) == 1
    assert measure.longest_run([]) == 0
    assert measure.runs("aab") == [("a", 0, 2), ("b", 2, 1)]


def test_settle_index():
    error = 10 * np.exp(-np.arange(60) / 5.0)
    assert measure.settle_index(error, 1.0) == 12
    assert measure.settle_index(-error, 1.0) == 12
    error[30] = 3.0
    assert measure.settle_index(error, 1.0) == 31
    assert measure.settle_index(error, 1.0, hold=10) == 12
    assert measure.settle_index(error, 0.0) is None


def limit_cycle_trace():
    """Settling, a 3 ps pp limit cycle, and a step at cycle 40 that ramps
    the phase for 30 cycles before it is pulled back."""
    cycle = np.arange(100)
    trace = 1.5 - np.abs((cycle % 6) - 3) + 10 * np.exp(-cycle / 2.0)
    ramp = (cycle >= 40) & (cycle < 70)
    trace[ramp] += 0.5 * (cycle[ramp] - 40)
    tail = cycle >= 70
    trace[tail] += 15 * np.exp(-(cycle[tail] - 70) / 10.0)
    return trace


def test_limit_cycle_window_excludes_the_step():
    trace = limit_cycle_trace()
    settle = measure.settle_index(trace, band=1.6, hold=12)
    start, stop = measure.limit_cycle_window(len(trace), settle, step=40)
    assert (start, stop) == (settle, 40)
    assert measure.limit_cycle_pp(trace, start, stop) == pytest.approx(3.0, abs=0.05)

    # a fixed late window reads the step's tail instead
    assert measure.limit_cycle_pp(trace, 80, 100) > 6.0


def test_limit_cycle_window_after_resettling():
    start, stop = measure.limit_cycle_window(100, 30, step=40, resettle=70)
    assert (start, stop) == (70, 100)
    start, stop = measure.limit_cycle_window(100, 10, step=60, resettle=90)
    assert (start, stop) == (10, 60)
    assert measure.limit_cycle_window(100, 50, step=40) == (50, 100)


def test_limit_cycle_window_refuses_too_little():
    with pytest.raises(ValueError, match="shorter"):
        measure.limit_cycle_window(100, 35, step=40)
    with pytest.raises(ValueError, match="never settled"):
        measure.limit_cycle_window(100, None)


def test_limit_cycle_pp():
    series = [0, 4, -1, 2, 9]
    assert measure.limit_cycle_pp(series, 0, 4) == 5
    assert measure.limit_cycle_pp(series) == 10
    with pytest.raises(ValueError):
        measure.limit_cycle_pp(series, 3, 9)


# ---------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, kind, expected", [
    ([1.02, 1.15, 0.98], "max", (1.15, 1)),
    ([1.15, 1.02, 0.98], "max", (1.15, 0)),
    ([0.98, 1.15, 1.02], "min", (0.98, 0)),
    ([1.15, 1.02, 0.98], "min", (0.98, 2)),
    ({"tt": 48.1, "ss": 52.6, "ff": 49.9}, "max", (52.6, "ss")),
    ({"ss": 52.6, "tt": 48.1, "ff": 49.9}, "min", (48.1, "tt")),
])
def test_worst(values, kind, expected):
    assert measure.worst(values, kind) == expected


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError, match="kind"):
        measure.worst([1, 2], "largest")
    with pytest.raises(ValueError, match="NaN"):
        measure.worst([1, float("nan")], "max")
    with pytest.raises(ValueError, match="no values"):
        measure.worst([], "min")


# ---------------------------------------------------------------------------
# Joint tone fit
# ---------------------------------------------------------------------------

def _modulated_edges(period, tones, amplitudes, count, duty_offset=0.0):
    index = np.arange(2 * count)
    ideal = index * period / 2
    shift = sum(a * np.sin(2 * np.pi * f * ideal) for f, a in zip(tones, amplitudes))
    rising = (index % 2 == 0)
    return ideal + shift + np.where(rising, 0.0, duty_offset), rising


def test_tone_amplitudes_recovers_each_tone():
    period = 1 / 6.0e9
    tones = [k / 32 / period for k in (1, 3, 5, 7)]
    amplitudes = [0.5e-12, 1.0e-12, 0.25e-12, 2.0e-12]
    edges, rising = _modulated_edges(period, tones, amplitudes, 64, duty_offset=3e-12)
    found = measure.tone_amplitudes(edges, rising, tones, period)
    assert np.allclose(found, amplitudes, rtol=1e-3)


def test_tone_amplitudes_order_follows_frequencies():
    period = 1 / 5.0e9
    tones = [3 / 32 / period, 11 / 32 / period]
    edges, rising = _modulated_edges(period, tones, [2e-12, 0.5e-12], 64)
    swapped = measure.tone_amplitudes(edges, rising, tones[::-1], period)
    assert swapped[0] == pytest.approx(0.5e-12, rel=1e-3)
    assert swapped[1] == pytest.approx(2e-12, rel=1e-3)


def test_tone_amplitudes_rejects_a_degenerate_fit():
    period = 1 / 5.0e9
    edges, rising = _modulated_edges(period, [1 / 32 / period], [1e-12], 64)
    with pytest.raises(ValueError):
        measure.tone_amplitudes(edges, rising, [1 / 32 / period, 1 / 32 / period], period)


# ---------------------------------------------------------------------------
# Phase-step readers
# ---------------------------------------------------------------------------

STEP_RAMP = [0.3, -4.3, -3.8, -3.3, -2.8, -2.3, -1.8, -1.3, -0.8, -0.3, 0.2, 0.7]


def test_balance_crossing_is_interpolated():
    # -4.3 + 0.5 k from index 1 reaches 0 at k = 8.6, index 9.6
    assert measure.balance_crossing(STEP_RAMP, 1) == pytest.approx(9.6, rel=1e-9)


def test_balance_crossing_follows_the_balance_and_the_side():
    shifted = [value + 1.0 for value in STEP_RAMP]
    assert measure.balance_crossing(shifted, 1, balance=1.0) == pytest.approx(9.6, rel=1e-9)
    mirrored = [-value for value in STEP_RAMP]
    assert measure.balance_crossing(mirrored, 1) == pytest.approx(9.6, rel=1e-9)
    # A balance 0.5 ps lower is met a cycle earlier, not later.
    assert measure.balance_crossing(STEP_RAMP, 1, balance=-0.5) == pytest.approx(8.6, rel=1e-9)


def test_balance_crossing_of_a_slow_decay():
    # exp(-k / 10) - 0.5 crosses at k = 10 ln 2; linear reads within 0.2 %
    phases = [math.exp(-k / 10) - 0.5 for k in range(30)]
    assert measure.balance_crossing(phases, 0) == pytest.approx(10 * math.log(2), rel=2e-3)


def test_balance_crossing_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.balance_crossing([-1.0, -0.5, -0.2], 0)
    with pytest.raises(ValueError):
        measure.balance_crossing([-1.0, float("nan"), 0.5], 0)
    with pytest.raises(ValueError):
        measure.balance_crossing([-1.0, "x", 0.5], 0)
    with pytest.raises(ValueError):
        measure.balance_crossing([], 0)
    with pytest.raises(ValueError):
        measure.balance_crossing([0.0, 1.0, -1.0], 0)


def test_integrated_phase_of_a_ramp_is_its_triangle():
    crossing = measure.balance_crossing(STEP_RAMP, 1)
    # -4.3 ps falling to 0 over 8.6 cycles
    assert measure.integrated_phase(STEP_RAMP, 1, crossing) == pytest.approx(-4.3 * 8.6 / 2,
                                                                             rel=1e-9)
    mirrored = [-value for value in STEP_RAMP]
    assert measure.integrated_phase(mirrored, 1, crossing) == pytest.approx(4.3 * 8.6 / 2,
                                                                            rel=1e-9)


def test_integrated_phase_of_a_decay():
    phases = [math.exp(-k / 10) - 0.5 for k in range(30)]
    crossing = measure.balance_crossing(phases, 0)
    exact = 10 * (1 - 0.5) - 0.5 * 10 * math.log(2)
    assert measure.integrated_phase(phases, 0, crossing) == pytest.approx(exact, rel=0.02)


def test_integrated_phase_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.integrated_phase(STEP_RAMP, 5, 3.0)
    with pytest.raises(ValueError):
        measure.integrated_phase(STEP_RAMP, 1, 12.5)
    with pytest.raises(ValueError):
        measure.integrated_phase([1.0, float("nan"), -1.0], 0, 1.5)


def test_excursion_is_signed_and_picks_the_larger_move():
    assert measure.excursion([10, 10, 13, 4, 9], 2) == -6
    assert measure.excursion([10, 10, 4, 13, 9], 2) == -6
    assert measure.excursion([10, 10, 16, 7, 9], 2) == 6
    assert measure.excursion([0, 0, 2048, 4096], 2, scale=1 / 4096) == pytest.approx(1.0)


def test_excursion_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.excursion([1, 2, 3], 0)
    with pytest.raises(ValueError):
        measure.excursion([1, float("nan"), 3], 1)
    with pytest.raises(ValueError):
        measure.excursion([], 1)


def test_decision_threshold_between_the_two_kinds():
    values = [-4.48, -4.37, -4.45, -4.29, -5.07, -3.81]
    decisions = [0, 1, 0, 1, 0, 1]
    threshold, gap = measure.decision_threshold(values, decisions)
    assert threshold == pytest.approx(-4.41) and gap == pytest.approx(0.08)
    reordered = measure.decision_threshold(values[::-1], decisions[::-1])
    assert reordered == pytest.approx((threshold, gap))


def test_decision_threshold_refuses_overlap_swap_and_garble():
    with pytest.raises(ValueError):
        measure.decision_threshold([-4.48, -4.50, -4.3], [0, 1, 1])
    # late with the smaller offset is a swapped sign
    with pytest.raises(ValueError):
        measure.decision_threshold([-4.48, -4.37], [1, 0])
    with pytest.raises(ValueError):
        measure.decision_threshold([-4.48, -4.37], [0, 0])
    with pytest.raises(ValueError):
        measure.decision_threshold([-4.48, -4.37], [0, 2])
    with pytest.raises(ValueError):
        measure.decision_threshold([-4.48, float("nan")], [0, 1])
    with pytest.raises(ValueError):
        measure.decision_threshold([-4.48, -4.37], [0])
