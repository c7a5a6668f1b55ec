# ===========================================================================
# test_spine_bench.py   jitter runs, run times and duty budget of the spine
# ===========================================================================
import math
import re

import numpy as np
import pytest

from mamspineclock import spice, waveform
from mamspineclock import spinebench as spine


# ---------------------------------------------------------------------------
# Device stages
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("path, stage", [
    ("xdco.nmp1", "ring"), ("xdco.nhdr", "ring"), ("xdco.nop", "dco output"),
    ("xdco.ntn", "dco tap"), ("xdco.nsf8", None), ("xbias.nbn", "bias"),
    ("xspl.nmp1", "splitter"), ("xgate.xen1.nmn1", "gate"), ("xdrv.nmn3", "driver"),
    ("xpair.nmp3", "pair"), ("xrxp.nmp1", "receiver"), ("xrxn.nmn1", "receiver")])
def test_devices_fall_in_their_stage(path, stage):
    assert spine.device_stage(path) == stage


def test_unknown_device_is_refused():
    with pytest.raises(spine.BenchError):
        spine.device_stage("xother.nmp1")


# ---------------------------------------------------------------------------
# Root-sum-square by stage
# ---------------------------------------------------------------------------

def test_spread_adds_in_quadrature_and_scales_with_sigma():
    spread = spine.stage_rss([0.3, -0.4, 0.1], ["ring", "ring", "gate"], 0.020, 0.010)
    assert spread["ring"] == pytest.approx(1.0)
    assert spread["gate"] == pytest.approx(0.2)
    assert spread["all"] == pytest.approx(2 * math.sqrt(0.26))


def test_spread_ignores_the_order_of_devices():
    forward = spine.stage_rss([0.5, 0.0, -0.2], ["gate", "pair", "gate"], 0.010, 0.010)
    backward = spine.stage_rss([-0.2, 0.0, 0.5], ["gate", "pair", "gate"], 0.010, 0.010)
    assert forward == backward
    assert forward["pair"] == 0.0


@pytest.mark.parametrize("changes, stages", [
    ([], []), ([0.1, 0.2], ["gate"]), ([float("nan")], ["gate"])])
def test_missing_or_garbled_changes_fail(changes, stages):
    with pytest.raises(ValueError):
        spine.stage_rss(changes, stages, 0.010, 0.010)


# ---------------------------------------------------------------------------
# Jitter runs
# ---------------------------------------------------------------------------

def here(tmp_path):
    return spice.Corner(name="tt_0p70v_25c", process="tt", vdd=0.70, temp=25.0, rscale=1.0,
                        cscale=1.0, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                        workdir=tmp_path)


@pytest.mark.parametrize("clock_hz", [5.0e9, 6.5e9])
def test_jitter_run_covers_the_lagging_window_and_no_more(tmp_path, clock_hz):
    deck, stop = spine.jitter_deck(here(tmp_path), clock_hz, True, "ja", 0.63)
    period = 1 / clock_hz
    window_end = (spine.WARM_CYCLES + spine.WINDOW_CYCLES) * period
    assert period < stop - window_end <= period + (spine.TAIL_PS + 1) * 1e-12
    assert re.search(r"^\.tran 0\.5p %.6e 0 0\.5p uic$" % stop, deck, re.MULTILINE)


def phase(time):
    omega = 2 * np.pi * CLOCK_HZ
    return sum(spine.TONE_PS * 1e-12 * np.sin(omega * bin_ / spine.TONE_GRID * time + 0.7 * index)
               for index, bin_ in enumerate(spine.TONE_BINS))


CLOCK_HZ = 6.5e9
DELAY = 37e-12


def write_jitter_run(tmp_path, gain_p, gain_n, end=None):
    """Source with the bench's tones and receivers that scale them by a gain."""
    _, stop = spine.jitter_deck(here(tmp_path), CLOCK_HZ, True, "ja", 0.63)
    time = np.arange(1, int(round((end or stop) / 0.5e-12)) + 1) * 0.5e-12
    omega = 2 * np.pi * CLOCK_HZ
    clock = 0.315 * (1 + np.tanh(4 * np.sin(omega * (time + phase(time)))))
    late = time - DELAY
    rx_p = 0.35 * (1 + np.tanh(4 * np.sin(omega * (late + gain_p * phase(late)))))
    rx_n = 0.35 * (1 - np.tanh(4 * np.sin(omega * (late + gain_n * phase(late)))))
    folder = tmp_path / "ja"
    folder.mkdir(exist_ok=True)
    rows = ["time v(clk) v(rx_p) v(rx_n)"]
    rows += ["%.12e %.9e %.9e %.9e" % row for row in zip(time, clock, rx_p, rx_n)]
    (folder / "ja.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("gain_p, gain_n", [(1.0, 1.0), (1.2, 2.0), (2.0, 1.2)])
def test_jitter_gain_is_the_larger_receiver_tone_over_the_source(tmp_path, gain_p, gain_n):
    write_jitter_run(tmp_path, gain_p, gain_n)
    gains = spine.jitter_result(here(tmp_path), CLOCK_HZ, "ja")
    assert len(gains) == len(spine.TONE_BINS)
    assert gains == pytest.approx(max(gain_p, gain_n), abs=0.01)


def test_jitter_run_that_ends_inside_the_output_window_fails(tmp_path):
    period = 1 / CLOCK_HZ
    window_end = (spine.WARM_CYCLES + spine.WINDOW_CYCLES) * period
    write_jitter_run(tmp_path, 1.0, 1.0, end=window_end + DELAY - 1e-12)
    with pytest.raises(spine.BenchError):
        spine.jitter_result(here(tmp_path), CLOCK_HZ, "ja")


def test_missing_jitter_run_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        spine.jitter_result(here(tmp_path), CLOCK_HZ, "ja")


# ---------------------------------------------------------------------------
# Deck speed
# ---------------------------------------------------------------------------

def test_deck_speed_is_cpu_over_simulated_time():
    assert spine.deck_speed([2e-9, 3e-9], [4.0, 6.0]) == pytest.approx(2.0)
    assert spine.deck_speed([3e-9, 2e-9], [6.0, 4.0]) == pytest.approx(2.0)
    assert spine.deck_speed([1e-9], [5.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("stops, seconds", [
    ([], []), ([1e-9, 2e-9], [1.0]), ([0.0], [1.0]), ([1e-9], [float("nan")]), ([1e-9], [-1.0])])
def test_missing_or_garbled_run_times_fail(stops, seconds):
    with pytest.raises(spine.BenchError):
        spine.deck_speed(stops, seconds)
