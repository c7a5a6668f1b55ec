# ===========================================================================
# test_gate_bench.py   far-end pulse widths of the gate bench
# ===========================================================================
import math

import numpy as np
import pytest

from benches import gate

PERIOD = 200e-12
LEVEL  = 0.35


def clock(pattern, step=0.5e-12, edge=10e-12):
    """Piecewise-linear record from (level, duration) segments."""
    corners_time, corners_value = [0.0], [float(pattern[0][0])]
    now = 0.0
    for (level, duration), (following, _) in zip(pattern, pattern[1:] + [(pattern[-1][0], 0)]):
        now += duration
        corners_time.append(now)
        corners_value.append(level * 0.7)
        if following != level:
            corners_time.append(now + edge)
            corners_value.append(following * 0.7)
            now += edge
    time = np.arange(0.0, now, step)
    return time, np.interp(time, corners_time, corners_value)


def running(cycles, high=0.4):
    """Segments of a clock whose pulses are high and low shares at LEVEL."""
    edge = 10e-12
    return [(1, high * PERIOD - edge), (0, (1 - high) * PERIOD - edge)] * cycles


# ---------------------------------------------------------------------------
# Pulses
# ---------------------------------------------------------------------------

def test_pulse_widths_of_a_known_clock():
    time, value = clock([(0, 100e-12)] + running(6))
    starts, widths, high = gate.pulses(time, value, LEVEL, 0.0, time[-1])
    assert np.allclose(widths[high], 80e-12, atol=0.2e-12)
    assert np.allclose(widths[~high], 120e-12, atol=0.2e-12)
    assert high[0] and len(widths) == 11


def test_inverted_clock_swaps_high_and_low():
    time, value = clock([(1, 100e-12)] + [(1 - level, width) for level, width in running(6)])
    _, widths, high = gate.pulses(time, value, LEVEL, 0.0, time[-1])
    assert np.allclose(widths[high], 120e-12, atol=0.2e-12)
    assert not high[0]


@pytest.mark.parametrize("spoil", ["nan", "empty", "flat", "backwards", "window"])
def test_garbled_record_fails(spoil):
    time, value = clock([(0, 100e-12)] + running(4))
    start, stop = 0.0, time[-1]
    if spoil == "nan":
        value[len(value) // 2] = math.nan
    elif spoil == "empty":
        time, value = time[:0], value[:0]
    elif spoil == "flat":
        value = np.zeros_like(value)
    elif spoil == "backwards":
        time = time[::-1].copy()
    else:
        start, stop = stop, start
    with pytest.raises(ValueError):
        gate.pulses(time, value, LEVEL, start, stop)


# ---------------------------------------------------------------------------
# Shares, runts and the parked state
# ---------------------------------------------------------------------------

def parked_record(parked_level):
    pattern = [(0, 100e-12)] + running(4) + [(parked_level, 1000e-12)] + running(4)
    return clock(pattern)


def test_parked_pulse_is_left_out():
    time, value = parked_record(0)
    starts, widths, high = gate.pulses(time, value, LEVEL, 0.0, time[-1])
    shares, runts, missing = gate.pulse_shares(starts, widths, high, PERIOD, False,
                                               closed=[1400e-12], opened=[400e-12, 2200e-12])
    assert np.count_nonzero(np.isnan(shares)) == 1
    clocked = shares[~np.isnan(shares)]
    assert np.allclose(clocked[high[~np.isnan(shares)]], 40, atol=0.2)
    assert np.allclose(clocked[~high[~np.isnan(shares)]], 60, atol=0.2)
    assert runts == 0 and missing == 0


def test_parked_at_the_wrong_level_is_a_lost_edge():
    time, value = parked_record(1)
    starts, widths, high = gate.pulses(time, value, LEVEL, 0.0, time[-1])
    shares, runts, missing = gate.pulse_shares(starts, widths, high, PERIOD, False,
                                               closed=[1400e-12], opened=[400e-12])
    assert not np.any(np.isnan(shares))
    assert np.min(shares) == 0.0
    assert runts == 1 and missing == 1


def test_long_pulse_over_a_running_time_is_a_lost_edge():
    time, value = parked_record(0)
    starts, widths, high = gate.pulses(time, value, LEVEL, 0.0, time[-1])
    _, runts, missing = gate.pulse_shares(starts, widths, high, PERIOD, False,
                                          closed=[1400e-12], opened=[1500e-12])
    assert runts == 1 and missing == 1


def test_runt_counts_as_zero():
    pattern = [(0, 100e-12)] + running(2) + [(1, 30e-12), (0, 200e-12)] + running(2)
    time, value = clock(pattern)
    starts, widths, high = gate.pulses(time, value, LEVEL, 0.0, time[-1])
    shares, runts, missing = gate.pulse_shares(starts, widths, high, PERIOD, False, [], [])
    assert runts == 1 and missing == 0
    assert np.count_nonzero(shares == 0.0) == 1
    assert 100 * widths[shares == 0.0][0] / PERIOD == pytest.approx(20, abs=0.5)


def test_period_must_be_positive():
    with pytest.raises(ValueError):
        gate.pulse_shares([0.0], [1e-10], [True], 0.0, False, [], [])


# ---------------------------------------------------------------------------
# Worst pulse
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("candidates", [[(47.0, "a"), (41.5, "b"), (52.0, "c")],
                                        [(52.0, "c"), (41.5, "b"), (47.0, "a")]])
def test_narrowest_in_either_order(candidates):
    assert gate.narrowest(candidates) == (41.5, "b")


@pytest.mark.parametrize("candidates", [[], [(45.0, "a"), (math.nan, "b")]])
def test_narrowest_refuses_bad_input(candidates):
    with pytest.raises(ValueError):
        gate.narrowest(candidates)


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def test_requests_land_on_their_phases():
    rises = 1e-9 + PERIOD * np.arange(400)
    rows = gate.schedule(rises[:30], PERIOD, [0, 5, 11])
    phases = gate.event_phases([row[0] for row in rows], rises, PERIOD)
    assert np.allclose(phases, [row[1] / gate.PHASES for row in rows], atol=1e-9)
    assert [row[1] for row in rows[:7]] == [0] * 6 + [5]
    assert phases[6] == pytest.approx(5 / 16)
    assert rows[6][0] - rows[5][0] == pytest.approx((gate.EVENT_CYCLES + 5 / 16) * PERIOD)


def test_requests_follow_the_probe_edges():
    rises = 1e-9 + PERIOD * np.arange(10) + 1e-12 * np.arange(10) ** 2
    rows = gate.schedule(rises, PERIOD, [0])
    assert rows[1][0] == pytest.approx(rises[gate.EVENT_CYCLES])
    assert rows[3][0] == pytest.approx(rises[-1] + (3 * gate.EVENT_CYCLES - 9) * PERIOD)


@pytest.mark.parametrize("phases, gap", [([0.0, 0.25, 0.5, 0.75], 0.25),
                                         ([0.9, 0.1, 0.3], 0.6),
                                         ([0.1, 0.3, 0.9], 0.6),
                                         ([0.2], 1.0)])
def test_widest_phase_gap(phases, gap):
    assert gate.phase_gap(phases) == pytest.approx(gap)


def test_phase_gap_needs_phases():
    with pytest.raises(ValueError):
        gate.phase_gap([])


def test_request_before_the_clock_fails():
    with pytest.raises(ValueError):
        gate.event_phases([0.5e-9], [1e-9, 1.2e-9], PERIOD)


def test_parked_and_running_times():
    rows = gate.schedule(1e-9 + PERIOD * np.arange(100), PERIOD, [0, 1])
    closed, opened = gate.intervals(rows)
    by_event = {}
    for time, _, event, _ in rows:
        by_event.setdefault(event, []).append(time)
    assert closed == sorted(by_event["enable_on"][1:] + by_event["both_on"])
    assert opened == sorted(by_event["enable_off"] + by_event["both_off"])


def test_request_edges_are_centred():
    source = gate.request_source("en", "en_req", [(1e-9, 1), (2e-9, 1), (3e-9, 0)])
    numbers = source.split("pwl(")[1].split(")")[0].replace("{vdd}", "1").split()
    points = np.array(numbers, dtype=float).reshape(-1, 2)
    assert np.allclose(points[:, 0], [0, 0.99e-9, 1.01e-9, 2.99e-9, 3.01e-9])
    assert list(points[:, 1]) == [0, 0, 1, 1, 0]
    assert "en_req_src  en_req  %d" % gate.spine.REQUEST_OHM in source


# ---------------------------------------------------------------------------
# Latency
# ---------------------------------------------------------------------------

GATED_ROWS = [(800e-12, 0, "enable_on", (1, 0)), (2000e-12, 0, "enable_off", (0, 0))]


def gated_burst(parked_level):
    pattern = [(0, 1100e-12)] + running(6) + [(0, 1000e-12)]
    if parked_level:
        pattern = [(1 - level, width) for level, width in pattern]
    return clock(pattern)


@pytest.mark.parametrize("parked_high", [False, True])
def test_latency_of_a_gated_burst(parked_high):
    time, value = gated_burst(parked_high)
    cycles = gate.latencies(time, value, LEVEL, GATED_ROWS, PERIOD, parked_high)
    assert cycles == pytest.approx([1.525, 0.925], abs=0.005)


def test_latency_read_at_the_wrong_parked_level_differs():
    time, value = gated_burst(True)
    cycles = gate.latencies(time, value, LEVEL, GATED_ROWS, PERIOD, False)
    assert cycles[0] != pytest.approx(1.525, abs=0.05)


def test_far_end_that_never_follows_fails():
    time, value = clock([(0, 3000e-12)] + running(1))
    with pytest.raises(gate.BenchError):
        gate.latencies(time, value, LEVEL, GATED_ROWS + [(2900e-12, 0, "enable_on", (1, 0))],
                       PERIOD, False)


def test_decks_hold_every_phase_once():
    assert sorted(sum(gate.PHASE_ORDER, [])) == list(range(gate.PHASES))
