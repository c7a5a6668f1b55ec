# ===========================================================================
# test_model_bench.py   lock time, jitter transfer and bank table readers
# ===========================================================================
import math

import numpy as np
import pytest

from mamspineclock import measure
from mamspineclock import modelbench as model
from synthetic import fitted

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

def cold_rows(locks, lol=None, cal_fail=0, states=None, late=None, raised=None):
    return [{"cycle": k + 1, "ref_ns": 2.0 + 4.0 * k, "lock": lock, "band": 37,
             "cal_fail": cal_fail, "lol": 0 if lol is None else lol[k],
             "state": 9 if states is None else states[k], "late": k % 2 if late is None else late[k],
             "raised": 0 if raised is None else raised[k]}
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


def test_raises_of_a_cold_start_are_counted():
    raised = [0] * 700 + [1] * 40 + [0] * 100 + [1] * 10 + [0] * 200
    result = model.lock_result(cold_rows([0] * 500 + [1] * 550, raised=raised))
    assert result["raises"] == 2
    assert model.lock_result(cold_rows([0] * 500 + [1] * 550))["raises"] == 0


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

def loop_edges(gain, tone, count=10400, amplitude=0.4e-12, lag=0.3, sigma=0.0, ring=0.0,
               pole=0.6, seed=3):
    """REF and FB edges of a loop with a known tone gain.

    The FB edges carry the ring's frequency noise through a first-order
    loop of the given pole, and white noise of sigma beside it. The ring
    noise is returned with its values lined up with the REF edges.
    """
    generator = np.random.default_rng(seed)
    ideal = 2e-9 + np.arange(count) * T_REF
    ref = ideal + amplitude * np.sin(2 * math.pi * tone * ideal)
    fb = ideal + gain * amplitude * np.sin(2 * math.pi * tone * ideal - lag) - 0.4e-12
    fb += generator.normal(0.0, sigma, count)
    noise = generator.normal(0.0, ring, count + 1)
    error = 0.0
    for k in range(count):
        error = pole * error - T_REF * noise[k]
        fb[k] += error
    return ref, fb, noise


def record(ref, fb, noise):
    ref, offsets = model.detector_offsets(ref, fb)
    start = model.TRANSFER_SETTLE - model.NOISE_TAPS + 1
    return ref, offsets, noise[start:start + len(ref) + model.NOISE_TAPS - 1]


def reading(gain, tone=22e6, **options):
    return model.tone_figures(*record(*loop_edges(gain, tone, **options)), tone)


def test_tone_gain_of_a_known_loop():
    ratios, rms = reading(0.6, sigma=0.3e-12, ring=1e-4)
    gain, error = measure.mean_gain(ratios)
    assert abs(np.mean(ratios) - 0.6 * np.exp(-0.3j)) < 4 * error
    assert error < 0.05 * gain
    assert rms > 0.3e-12
    inverted, _ = reading(-0.6, sigma=0.3e-12, ring=1e-4)
    assert abs(np.mean(inverted) + 0.6 * np.exp(-0.3j)) < 4 * error
    double, _ = measure.mean_gain(reading(1.2, sigma=0.3e-12, ring=1e-4)[0])
    assert double / gain == pytest.approx(2.0, rel=0.1)


def test_ring_noise_is_taken_out_of_the_gain():
    _, plain = measure.mean_gain(reading(0.6, ring=0.0, sigma=0.2e-12)[0])
    _, ringing = measure.mean_gain(reading(0.6, ring=3e-4, sigma=0.2e-12)[0])
    assert ringing < 1.3 * plain


def first_order_crossing(pole):
    frequencies = np.geomspace(1e6, 100e6, 400)
    delay = np.exp(-2j * np.pi * frequencies * T_REF)
    jitter = (1 - pole) * delay / (1 - pole * delay)
    return frequencies[np.nonzero(np.abs(jitter) < model.HALF_POWER)[0][0]]


def test_noise_bandwidth_of_a_first_order_loop():
    pole = 0.6
    exact = -T_REF * pole ** np.arange(model.NOISE_TAPS)
    crossing = first_order_crossing(pole)
    assert model.noise_bandwidth(exact) == pytest.approx(crossing, rel=0.01)
    assert model.noise_bandwidth(-exact) != pytest.approx(crossing, rel=0.2)
    ref, fb, noise = loop_edges(1.0, 22e6, count=3200, amplitude=0.0, ring=3e-4, pole=pole)
    rms, guess = model.quiet_figures(*record(ref, fb, noise))
    assert guess == pytest.approx(crossing, rel=0.1)
    assert rms == pytest.approx(T_REF * 3e-4 / math.sqrt(1 - pole ** 2), rel=0.1)


def test_detector_offsets_refuse_a_slip_or_a_short_run():
    ref, fb, _ = loop_edges(0.5, 10e6, count=1200)
    fb[500:] += 1.5e-9
    with pytest.raises(model.BenchError):
        model.detector_offsets(ref, fb)
    with pytest.raises(model.BenchError):
        model.detector_offsets(ref[:300], fb[:300])


def test_tone_figures_refuse_a_garbled_run():
    ref, offsets, noise = record(*loop_edges(0.6, 22e6, count=1600))
    with pytest.raises(model.BenchError):
        model.tone_figures(ref, offsets, noise, 22e6)
    ref, offsets, noise = record(*loop_edges(0.6, 22e6))
    with pytest.raises(ValueError):
        model.tone_figures(ref, offsets, noise[5:], 22e6)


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


def test_bandwidth_error_of_the_crossing_pair():
    tones = [15e6, 18e6, 22e6, 27e6]
    gains = [0.9, 0.8, 0.6, 0.5]
    width = model.bandwidth(tones, gains)[0]
    assert 18e6 < width < 22e6
    assert model.bandwidth_error(tones, gains, [0.0, 0.0, 0.0, 0.0]) == 0.0
    assert model.bandwidth_error(tones, gains, [0.05, 0.0, 0.0, 0.05]) == 0.0
    one = model.bandwidth_error(tones, gains, [0.0, 0.02, 0.0, 0.0])
    both = model.bandwidth_error(tones, gains, [0.0, 0.02, 0.02, 0.0])
    assert 0 < one < both < 2 * one
    moved = model.bandwidth(tones, [0.9, 0.82, 0.6, 0.5])[0]
    assert one == pytest.approx(moved / width - 1, rel=1e-9)
    assert model.bandwidth_error([2e6, 5e6], [1.0, 0.9], [0.1, 0.1]) is None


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
    assert model.next_tones({12: 0.9, 13: 0.8}) == []


def test_tone_sweep_refuses_a_gap_or_no_gains():
    with pytest.raises(model.BenchError):
        model.next_tones({2: 1.0, 4: 0.5})
    with pytest.raises(model.BenchError):
        model.next_tones({})
    with pytest.raises(model.BenchError):
        model.next_tones({13: 1.0, 14: 0.5})


def test_first_tone_is_the_nearest_to_the_rough_crossing():
    assert model.TONES_MHZ[model.first_tone(20e6)] == 22
    assert model.TONES_MHZ[model.first_tone(19.5e6)] == 18
    assert model.first_tone(1e6) == 0
    assert model.first_tone(200e6) == model.first_tone(None) == len(model.TONES_HZ) - 1


def test_every_tone_fills_whole_segments():
    for tone in model.TONES_HZ:
        periods = model.SEGMENT_CYCLES * model.REF_PERIOD * tone
        assert periods == pytest.approx(round(periods), abs=1e-9)


# ---------------------------------------------------------------------------
# Seeds and widening
# ---------------------------------------------------------------------------

def tone_item(gain, error_pct, runs=1):
    return {"gain": gain, "error": gain * error_pct / 100, "rms": [0.8e-12] * runs}


def test_new_tone_starts_with_the_first_batch():
    tones = {6: tone_item(1.0, 3.0, 2), 7: tone_item(0.9, 4.9, 3)}
    assert model.next_runs(tones, 23) == [(8, 0, model.TONE_FIRST_RUNS)]
    tones = {6: tone_item(0.6, 3.0, 2), 7: tone_item(0.5, 4.9, 3)}
    assert model.next_runs(tones, 23) == [(5, 0, model.TONE_FIRST_RUNS)]


def test_gain_read_to_its_limit_stops_its_runs():
    tones = {6: tone_item(1.0, 5.0, 2), 7: tone_item(0.6, 4.0, 2)}
    assert model.next_runs(tones, 23) == []
    tones = {6: tone_item(1.0, 4.0, 2), 7: tone_item(0.6, 5.0, 4)}
    assert model.next_runs(tones, 23) == []


def test_noisy_gain_takes_the_next_seed_before_the_sweep_widens():
    tones = {6: tone_item(1.0, 3.0, 2), 7: tone_item(0.8, 5.2, 2)}
    assert model.next_runs(tones, 23) == [(7, 2, model.TONE_MORE_RUNS)]
    tones = {6: tone_item(1.0, 5.2, 3), 7: tone_item(0.8, 3.0, 2)}
    assert model.next_runs(tones, 23) == [(6, 3, model.TONE_MORE_RUNS)]
    tones[7] = tone_item(0.8, 6.0, 9)
    assert model.next_runs(tones, 23) == [(6, 3, model.TONE_MORE_RUNS), (7, 9, 1)]


@pytest.mark.parametrize("noisy", [6, 7])
def test_gain_still_noisy_after_the_most_runs_fails(noisy):
    tones = {6: tone_item(1.0, 3.0, 2), 7: tone_item(0.6, 3.0, 2)}
    tones[noisy] = tone_item(tones[noisy]["gain"], 5.5, model.TONE_MOST_RUNS)
    with pytest.raises(model.GainError, match="5.5 %% over %d runs" % model.TONE_MOST_RUNS):
        model.next_runs(tones, 26)


@pytest.mark.parametrize("noisy", [6, 7])
def test_gain_out_of_reach_of_the_most_runs_fails_early(noisy):
    # 20 % over 2 runs scales to 8.9 % over 10, 16 % to 7.2 %
    tones = {6: tone_item(1.0, 3.0, 2), 7: tone_item(0.6, 3.0, 2)}
    tones[noisy] = tone_item(tones[noisy]["gain"], 20.0, 2)
    with pytest.raises(model.GainError, match="20.0 % over 2 runs.*out of reach"):
        model.next_runs(tones, 26)
    tones[noisy] = tone_item(tones[noisy]["gain"], 16.0, 2)
    assert model.next_runs(tones, 26) == [(noisy, 2, model.TONE_MORE_RUNS)]


def test_tone_runs_keep_the_rule_and_the_most_runs():
    assert model.GAIN_ERROR == 0.05
    assert model.TONE_FIRST_RUNS == 2 and model.TONE_MOST_RUNS == 10
    settings = {band: 8 for band in range(64)}
    jobs = [model.tone_job(fitted(), settings, 23, 7, 0.3e-12, run) for run in range(3)]
    assert [name for name, _ in jobs] == ["tone_n23_t7_r0", "tone_n23_t7_r1", "tone_n23_t7_r2"]
    assert [setup.noise_seed for _, setup in jobs] == [12318, 22318, 32318]


# ---------------------------------------------------------------------------
# Tone runs of one sweep, with the loop runs stood in for
# ---------------------------------------------------------------------------

# scatter of the segment ratios about the gain, by tone in MHz
SCATTER = {10: 0.2, 12: 0.25, 15: 0.2}


def fake_transfer(monkeypatch, tmp_path, scatter):
    """Stand-ins for the loop runs: a first-order transfer of 12.5 MHz read
    with the given scatter, the runs made kept in order."""
    made = []

    def run_loops(corner, jobs, cpu):
        made.extend(name for name, _ in jobs)
        return {name: [] for name, _ in jobs}

    def tone_figures(name, setup, noise, tone_hz):
        gain = 1 / math.sqrt(1 + (tone_hz / 12.5e6) ** 2)
        signs = np.resize([1.0, -1.0], model.SEGMENT_CYCLES // 25)
        return gain * (1 + scatter[round(tone_hz / 1e6)] * signs), 0.8e-12

    monkeypatch.setattr(model, "run_loops", run_loops)
    monkeypatch.setattr(model, "run_record", lambda folder, setup, vdd: (folder.name, setup, None))
    monkeypatch.setattr(model, "quiet_figures", lambda name, setup, noise: (0.7e-12, 12.5e6))
    monkeypatch.setattr(model, "tone_figures", tone_figures)
    corner = type("Corner", (), {"workdir": tmp_path, "vdd": 0.7})()
    settings = {band: 8 for band in range(64)}
    return made, lambda: model.jitter_transfer(corner, fitted(), settings, None)


def test_tone_runs_stop_when_each_gain_is_read(monkeypatch, tmp_path):
    made, transfer = fake_transfer(monkeypatch, tmp_path, SCATTER)
    sweeps, _ = transfer()
    tones = [name for name in made if name.startswith("tone_n23_")]
    # 12 MHz first, at 0.72 above half power, then 15 MHz below it
    assert tones == ["tone_n23_t5_r0", "tone_n23_t5_r1", "tone_n23_t5_r2",
                     "tone_n23_t6_r0", "tone_n23_t6_r1"]
    read = sweeps[23]["tones"]
    assert sorted(read) == [5, 6]
    assert [len(read[index]["rms"]) for index in (5, 6)] == [3, 2]
    for item in read.values():
        assert item["error"] <= model.GAIN_ERROR * item["gain"]


def test_tone_runs_fail_at_the_most_runs(monkeypatch, tmp_path):
    made, transfer = fake_transfer(monkeypatch, tmp_path, {**SCATTER, 12: 0.7})
    with pytest.raises(model.GainError, match="12 MHz"):
        transfer()
    assert "tone_n23_t5_r%d" % (model.TONE_MOST_RUNS - 1) in made
    assert "tone_n23_t5_r%d" % model.TONE_MOST_RUNS not in made


def test_tone_runs_out_of_reach_stop_after_the_first_batch(monkeypatch, tmp_path):
    made, transfer = fake_transfer(monkeypatch, tmp_path, {**SCATTER, 12: 2.0})
    with pytest.raises(model.GainError, match="12 MHz.*out of reach"):
        transfer()
    assert [name for name in made if name.startswith("tone_n23_t5")] == \
        ["tone_n23_t5_r0", "tone_n23_t5_r1"]
