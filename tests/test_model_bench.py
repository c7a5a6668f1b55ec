# ===========================================================================
# test_model_bench.py   lock time, jitter transfer and bank table readers
# ===========================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

T_REF = 4e-9


# ---------------------------------------------------------------------------
# Bank table of the logic
# ---------------------------------------------------------------------------

def table_text(settings):
    lines = ["module band_table;", "always_comb begin", "case (band)"]
    for band, setting in settings.items():
        lines.append("    6'd%d:  begin setting = 4'd%d; counts_a_band = 8'd30;  end" % (band, setting))
    return "\n".join(lines + ["endcase", "end", "endmodule"]) + "\n"


def test_logic_settings_read_every_band(tmp_path):
    path = tmp_path / "band_table.sv"
    path.write_text(table_text({band: 4 + band % 12 for band in range(64)}))
    settings = model.logic_settings(path)
    assert settings[0] == 4 and settings[13] == 5 and settings[63] == 7


@pytest.mark.parametrize("damage", ["missing", "repeated", "absent"])
def test_logic_settings_refuse_a_damaged_table(tmp_path, damage):
    path = tmp_path / "band_table.sv"
    settings = {band: 9 for band in range(64)}
    if damage == "missing":
        del settings[40]
        path.write_text(table_text(settings))
    elif damage == "repeated":
        path.write_text(table_text(settings) + "6'd3:  begin setting = 4'd9; end\n")
    if damage != "absent":
        with pytest.raises(model.BenchError):
            model.logic_settings(path)
    else:
        with pytest.raises(model.BenchError):
            model.logic_settings(tmp_path / "none.sv")


# ---------------------------------------------------------------------------
# Lock time
# ---------------------------------------------------------------------------

def cold_rows(locks, lol=None, cal_fail=0, states=None, late=None):
    return [{"cycle": k + 1, "ref_ns": 2.0 + 4.0 * k, "lock": lock, "band": 37,
             "cal_fail": cal_fail, "lol": 0 if lol is None else lol[k],
             "state": 9 if states is None else states[k], "late": k % 2 if late is None else late[k]}
            for k, lock in enumerate(locks)]


def test_lock_time_is_the_last_rise_that_holds():
    locks = [0] * 500 + [1] * 100 + [0] * 50 + [1] * 400
    lol = [0] * 1050
    lol[600] = 1
    result = model.lock_result(cold_rows(locks, lol))
    assert result["locked"]
    assert result["lock_cycle"] == 651
    assert result["lock_time"] == pytest.approx((2.0 + 4.0 * 650) * 1e-9)
    assert result["lol_events"] == 1


def test_tracking_start_and_longest_run_there():
    states = [6] * 100 + [8] * 64 + [9] * 100
    late = ([1] * 100 + [(k + 1) % 2 for k in range(64)] + [1] * 12 + [0] * 9
            + [(k + 1) % 2 for k in range(79)])
    result = model.lock_result(cold_rows([0] * 164 + [1] * 100, states=states, late=late), {8, 9})
    assert result["track_cycle"] == 101
    assert result["track_run"] == 12
    assert model.lock_result(cold_rows([0] * 10, states=[6] * 10), {8, 9})["track_cycle"] is None


def test_sequencer_state_codes(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("localparam logic [3:0] TRACK   = 4'd8;\nlocalparam logic [3:0] LOCKED  = 4'd9;\n")
    assert model.logic_states(path) == {"TRACK": 8, "LOCKED": 9}
    path.write_text("localparam logic [3:0] TRACK   = 4'd8;\n")
    with pytest.raises(model.BenchError):
        model.logic_states(path)


def test_run_that_ends_unlocked_has_no_lock_time():
    result = model.lock_result(cold_rows([0] * 600 + [1] * 300 + [0] * 5, cal_fail=1))
    assert not result["locked"]
    assert result["lock_time"] is None
    assert result["cal_fail"] == 1
    with pytest.raises(model.BenchError):
        model.lock_result([])


def test_worst_lock_in_both_orders_and_unlocked_runs():
    fast = {"locked": True, "lock_time": 2.1e-6}
    slow = {"locked": True, "lock_time": 3.3e-6}
    assert model.worst_lock({(20, 0): fast, (26, 1): slow}, 4.6e-6) == (3.3e-6, (26, 1))
    assert model.worst_lock({(26, 1): slow, (20, 0): fast}, 4.6e-6) == (3.3e-6, (26, 1))
    unlocked = {"locked": False, "lock_time": None}
    assert model.worst_lock({(20, 0): fast, (23, 2): unlocked}, 4.6e-6) == (4.6e-6, (23, 2))


# ---------------------------------------------------------------------------
# Jitter transfer and bandwidth
# ---------------------------------------------------------------------------

def tone_edges(gain, tone, count=900, amplitude=1e-12, lag=0.3, noise=0.0, seed=3):
    ideal = 2e-9 + np.arange(count) * T_REF
    ref = ideal + amplitude * np.sin(2 * math.pi * tone * ideal)
    fb = ideal + gain * amplitude * np.sin(2 * math.pi * tone * ideal - lag) - 0.4e-12
    if noise:
        fb += np.random.default_rng(seed).normal(0.0, noise, count)
    return ref, fb


def test_transfer_known_gain_and_detector_jitter():
    ref, fb = tone_edges(0.5, 10e6, noise=0.3e-12)
    gain, rms, quiet = model.transfer(ref, fb, 10e6)
    assert gain == pytest.approx(0.5, rel=0.05)
    expected = np.std((fb - ref)[model.TRANSFER_SETTLE:])
    assert rms == pytest.approx(expected, rel=1e-6)
    assert quiet == pytest.approx(0.3e-12, rel=0.1)
    double, _, _ = model.transfer(*tone_edges(1.0, 10e6), 10e6)
    half, _, _ = model.transfer(*tone_edges(0.5, 10e6), 10e6)
    assert double / half == pytest.approx(2.0, rel=1e-3)


def test_transfer_refuses_a_slip():
    ref, fb = tone_edges(0.5, 10e6)
    fb[500:] += 1.5e-9
    with pytest.raises(model.BenchError):
        model.transfer(ref, fb, 10e6)


def first_order(frequencies, corner):
    return [1 / math.sqrt(1 + (f / corner) ** 2) for f in frequencies]


def test_bandwidth_of_a_first_order_transfer():
    tones = np.array(model.TONES_HZ)
    width, peaking, bounded = model.bandwidth(tones, first_order(tones, 14e6))
    assert width == pytest.approx(14e6, rel=0.05)
    assert not bounded
    assert peaking == pytest.approx(20 * math.log10(first_order(tones[:1], 14e6)[0]), abs=1e-9)
    reverse = model.bandwidth(tones[::-1], first_order(tones[::-1], 14e6))
    assert reverse[:2] == pytest.approx((width, peaking))
    assert model.bandwidth(tones, first_order(tones, 7e6))[0] < 0.6 * width


def test_bandwidth_reports_the_peaking():
    tones = [2e6, 5e6, 8e6, 12e6, 17e6, 25e6, 40e6]
    gains = [1.0, 1.1, 1.26, 1.1, 0.8, 0.5, 0.2]
    width, peaking, _ = model.bandwidth(tones, gains)
    assert 17e6 < width < 25e6
    assert peaking == pytest.approx(20 * math.log10(1.26))


def test_bandwidth_beyond_the_tones_is_a_lower_bound():
    assert model.bandwidth([2e6, 5e6, 35e6], [1.0, 1.2, 1.5]) == pytest.approx(
        (35e6, 20 * math.log10(1.5), True))


def test_bandwidth_that_cannot_be_read_fails():
    tones = [2e6, 5e6, 8e6]
    with pytest.raises(model.BenchError):
        model.bandwidth(tones, [0.6, 0.5, 0.4])
    with pytest.raises(model.BenchError):
        model.bandwidth(tones, [1.0, 0.5])
    with pytest.raises(model.BenchError):
        model.bandwidth(tones, [1.0, float("nan"), 0.5])


# ---------------------------------------------------------------------------
# Edge timing seen by the logic
# ---------------------------------------------------------------------------

def test_timing_errors_pick_the_largest_in_either_order():
    rows = [{"ref_error_ps": 0.01, "fb_error_ps": -0.03}, {"ref_error_ps": -0.02, "fb_error_ps": 0.12}]
    assert model.timing_errors(rows) == {"ref_error_ps": 0.02, "fb_error_ps": 0.12}
    assert model.timing_errors(rows[::-1]) == {"ref_error_ps": 0.02, "fb_error_ps": 0.12}
    with pytest.raises(model.BenchError):
        model.timing_errors([{"ref_error_ps": float("nan"), "fb_error_ps": 0.1}])


# ---------------------------------------------------------------------------
# Tone residual of the measurement library
# ---------------------------------------------------------------------------

def test_tone_residual_leaves_only_the_noise():
    from mamspineclock import measure
    time = np.arange(800) * T_REF
    noise = np.random.default_rng(5).normal(0.0, 0.5e-12, 800)
    noise -= np.polyval(np.polyfit(time, noise, 1), time)
    value = 3e-12 + 1e-3 * time + 2e-12 * np.sin(2 * math.pi * 7e6 * time + 0.3) + noise
    residual = measure.tone_residual(time, value, 7e6)
    assert np.std(residual) == pytest.approx(np.std(noise), rel=0.02)
    assert np.std(residual) < 0.4 * np.std(value - 1e-3 * time)
    with pytest.raises(ValueError):
        measure.tone_residual(time[:10], value[:10], 7e6)
    with pytest.raises(ValueError):
        measure.tone_residual(time, value, -7e6)


# ---------------------------------------------------------------------------
# Tone sweep
# ---------------------------------------------------------------------------

def test_tone_sweep_stops_once_it_holds_the_crossing():
    assert model.next_tones({2: 1.2, 3: 0.9, 4: 0.5}) == []
    assert model.next_tones({2: 1.2, 3: 0.6, 4: 0.4}) == []


def test_tone_sweep_widens_toward_the_crossing():
    assert model.next_tones({2: 0.6, 3: 0.5, 4: 0.3}) == [1]
    assert model.next_tones({2: 1.2, 3: 1.0, 4: 0.8}) == [5]
    assert model.next_tones({0: 0.6, 1: 0.5}) == []
    assert model.next_tones({5: 0.9, 6: 0.8}) == []


def test_tone_sweep_refuses_a_gap_or_no_gains():
    with pytest.raises(model.BenchError):
        model.next_tones({2: 1.0, 4: 0.5})
    with pytest.raises(model.BenchError):
        model.next_tones({})
    with pytest.raises(model.BenchError):
        model.next_tones({6: 1.0, 7: 0.5})
