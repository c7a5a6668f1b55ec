# ===========================================================================
# test_spine_modes.py   far-end figures of the two spine modes
# ===========================================================================
import numpy as np
import pytest

from tools import spine_modes

VDD = 0.7
PERIOD = 160e-12
EDGE = 10e-12
TIME = np.arange(0, 2.4e-9, 0.5e-12)


def clock(high_share, delay=0.0, low=0.0, high=VDD, time=TIME):
    """Trapezoidal clock whose pulses cross the mid level exactly high_share apart."""
    points = [0, EDGE, high_share * PERIOD, high_share * PERIOD + EDGE, PERIOD]
    phase = np.mod(time - delay, PERIOD)
    return low + (high - low) * np.interp(phase, points, [0, 1, 1, 0, 0])


# ---------------------------------------------------------------------------
# Jitter amplification from the bench log
# ---------------------------------------------------------------------------

LOG = {"ja_regen_5p0": 1.001, "ja_plain_5p0": 1.003, "ja_regen_5p5": 1.002,
       "ja_plain_5p5": 1.007, "ja_regen_6p0": 1.003, "ja_plain_6p0": 1.009,
       "ja_regen_6p5": 1.007, "ja_plain_6p5": 1.012, "ja_peak_regen": 1.007,
       "ja_peak_plain": 1.012, "duty_min_pct": 47.19, "cpu_seconds": 532.8}


def write_log(folder, figures=LOG, extra=""):
    path = folder / "command.log"
    path.write_text("".join("%s = %s\n" % item for item in figures.items()) + extra)
    return path


def test_log_gives_both_modes_at_every_clock(tmp_path):
    ja = spine_modes.read_ja(write_log(tmp_path))
    assert len(ja) == 8
    assert ja[("regen", 5.0)] == 1.001
    assert ja[("plain", 6.5)] == 1.012
    assert ja[("plain", 5.5)] == 1.007


def test_missing_log_fails(tmp_path):
    with pytest.raises(spine_modes.InputError):
        spine_modes.read_ja(tmp_path / "command.log")


@pytest.mark.parametrize("change", [
    {"ja_plain_6p0": "1.0o9"},        # garbled value
    {"ja_regen_5p5": None},           # figure missing
    {"cpu_seconds": None},            # log ends early
    {"ja_peak_regen": 1.003},         # peak is not the largest clock
    {"ja_plain_5p0": -1.0}])          # not a gain
def test_garbled_log_fails(tmp_path, change):
    figures = dict(LOG)
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(spine_modes.InputError):
        spine_modes.read_ja(write_log(tmp_path, figures))


def test_failed_bench_log_fails(tmp_path):
    path = write_log(tmp_path, extra="spine bench failed: ja_regen_6p5: ngspice exit 1\n")
    with pytest.raises(spine_modes.InputError):
        spine_modes.read_ja(path)


# ---------------------------------------------------------------------------
# Swing and supply power
# ---------------------------------------------------------------------------

def test_swing_is_peak_to_peak_of_the_window():
    value = 0.7 * np.sin(2 * np.pi * TIME / PERIOD) + 0.1 * (TIME > 2e-9)
    assert spine_modes.peak_to_peak(TIME, value, 0.2e-9, 1.8e-9) == pytest.approx(1.4, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-12, 1e-9), (1e-9, 3e-9), (1e-9, 0.5e-9)])
def test_swing_window_outside_the_record_fails(start, stop):
    with pytest.raises(ValueError):
        spine_modes.peak_to_peak(TIME, np.zeros_like(TIME), start, stop)


def test_swing_of_a_garbled_series_fails():
    value = np.ones_like(TIME)
    value[100] = np.nan
    with pytest.raises(ValueError):
        spine_modes.peak_to_peak(TIME, value, 0.2e-9, 1.8e-9)


def test_power_is_the_mean_over_the_window():
    # 2 mA for the first quarter of each period and none after
    current = -2e-3 * (np.mod(TIME, PERIOD) < PERIOD / 4)
    power = spine_modes.supply_power(TIME, current, VDD, 2 * PERIOD, 10 * PERIOD)
    assert power == pytest.approx(0.5e-3 * VDD, rel=0.01)


def test_power_from_a_current_into_the_supply_fails():
    with pytest.raises(ValueError):
        spine_modes.supply_power(TIME, np.full_like(TIME, 1e-3), VDD, 0.2e-9, 1.8e-9)


# ---------------------------------------------------------------------------
# Narrowest pulses
# ---------------------------------------------------------------------------

def test_narrowest_pulse_known_answer():
    shares, high, low = spine_modes.narrowest_pulses(TIME, {"rx_p": clock(0.40)}, VDD / 2)
    assert shares["rx_p"] == pytest.approx((40.0, 60.0), abs=0.05)
    assert high == (pytest.approx(40.0, abs=0.05), "rx_p")
    assert low == (pytest.approx(60.0, abs=0.05), "rx_p")


def test_swapped_edges_swap_high_and_low():
    _, high, low = spine_modes.narrowest_pulses(TIME, {"rx_n": VDD - clock(0.40)}, VDD / 2)
    assert high[0] == pytest.approx(60.0, abs=0.05)
    assert low[0] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("narrow, wide", [("rx_p", "rx_n"), ("rx_n", "rx_p")])
def test_narrowest_pulse_is_picked_in_either_order(narrow, wide):
    signals = {narrow: clock(0.44), wide: clock(0.47)}
    _, high, low = spine_modes.narrowest_pulses(TIME, signals, VDD / 2)
    assert high == (pytest.approx(44.0, abs=0.05), narrow)
    assert low == (pytest.approx(53.0, abs=0.05), wide)


def test_single_short_pulse_sets_the_narrowest():
    value = clock(0.50)
    short = (TIME > 5 * PERIOD) & (TIME < 6 * PERIOD)
    value[short] = clock(0.38)[short]
    _, high, low = spine_modes.narrowest_pulses(TIME, {"rx_p": value}, VDD / 2)
    assert high[0] == pytest.approx(38.0, abs=0.05)
    assert low[0] == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("signals", [{}, {"rx_p": np.full_like(TIME, VDD)},
                                     {"rx_p": clock(0.5) * (TIME < 1.5 * PERIOD)}])
def test_missing_pulses_fail(signals):
    with pytest.raises(ValueError):
        spine_modes.narrowest_pulses(TIME, signals, VDD / 2)


# ---------------------------------------------------------------------------
# One mode run
# ---------------------------------------------------------------------------

def mode_run(regen_level=VDD):
    delay = 40e-12
    return {"time": TIME,
            "v(rx_p)": clock(0.48), "v(rx_n)": clock(0.52, delay=PERIOD / 2),
            "v(far_p)": clock(0.50, delay=delay, low=0.01, high=0.69),
            "v(far_n)": clock(0.50, delay=delay + PERIOD / 2, low=0.01, high=0.69),
            "v(regen_en)": np.full_like(TIME, regen_level),
            "i(vspine)": np.full_like(TIME, -1.3e-3)}


def test_mode_run_known_answer():
    figures = spine_modes.far_end(mode_run(), VDD, 0.8e-9, True)
    assert figures["clock_ghz"] == pytest.approx(6.25, rel=1e-4)
    assert figures["duty_rx_p_pct"] == pytest.approx(48.0, abs=0.05)
    assert figures["duty_rx_n_pct"] == pytest.approx(52.0, abs=0.05)
    assert figures["duty_line_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["swing_mv"] == pytest.approx(1360.0, abs=1.0)
    assert figures["high_min_pct"] == pytest.approx(48.0, abs=0.05)
    assert figures["high_min_at"] == "rx_p"
    assert figures["low_min_pct"] == pytest.approx(48.0, abs=0.05)
    assert figures["low_min_at"] == "rx_n"
    assert figures["power_mw"] == pytest.approx(0.91, rel=1e-6)


@pytest.mark.parametrize("level, regen", [(0.0, True), (VDD, False), (VDD / 2, True)])
def test_mode_not_taken_fails(level, regen):
    with pytest.raises(ValueError):
        spine_modes.far_end(mode_run(level), VDD, 0.8e-9, regen)


def test_mode_run_too_short_fails():
    with pytest.raises(ValueError):
        spine_modes.far_end(mode_run(), VDD, 1.5e-9, True)


# ---------------------------------------------------------------------------
# Corner and deck
# ---------------------------------------------------------------------------

HEADER = """* ss_0p665v_125c
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 125
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
"""


def whole_run(folder, name="ss_0p665v_125c", header=HEADER):
    source = folder / "run" / "spec" / "spine" / name
    source.mkdir(parents=True)
    (source / "header.spice").write_text(header)
    (source / "cells.spice").write_text("* The cells of bench spine\n")
    return folder / "run"


def test_corner_copies_the_run_header(tmp_path):
    corner = spine_modes.corner_from_run(whole_run(tmp_path), "ss_0p665v_125c", tmp_path / "out")
    assert (corner.vdd, corner.temp, corner.rscale, corner.cscale) == (0.665, 125, 1.2, 1.2)
    assert (tmp_path / "out" / "header.spice").read_text() == HEADER
    assert str(tmp_path / "out" / "cells.spice") in corner.includes()


def test_corner_of_another_header_fails(tmp_path):
    run = whole_run(tmp_path, "tt_0p70v_25c")
    with pytest.raises(spine_modes.InputError):
        spine_modes.corner_from_run(run, "tt_0p70v_25c", tmp_path / "out")


def test_corner_without_header_fails(tmp_path):
    with pytest.raises(spine_modes.InputError):
        spine_modes.corner_from_run(tmp_path, "ss_0p665v_125c", tmp_path / "out")


@pytest.mark.parametrize("regen, supply", [(True, "vsp"), (False, "0")])
def test_deck_sets_the_mode_on_the_spine_supply(tmp_path, regen, supply):
    corner = spine_modes.corner_from_run(whole_run(tmp_path), "ss_0p665v_125c", tmp_path / "out")
    deck, stop = spine_modes.mode_deck(corner, 49, regen, 6.5, "mode_test")
    assert "Rregen   %s  regen_req" % supply in deck
    assert "Xdrv     gate_p   gate_n   line_p  line_n  vsp  0  spine_driver" in deck
    assert "Vspine   vsp  0  pwl" in deck
    assert stop >= 0.8e-9 + 10 / 6.5e9
