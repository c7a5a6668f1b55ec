# ===========================================================================
# test_model_fit.py   block measurements and the fitted model
# ===========================================================================
import math

import numpy as np
import pytest

from mamspineclock import blockfit, dcofit, spice
from mamspineclock import dcobench as dco_bench

VDD = 0.7
STEP = 0.2e-12


def trapezoid(edges, width, stop, edge=10e-12, step=STEP):
    """Pulses of the given width from each rising crossing, 50 % crossings exact."""
    corners_t, corners_v = [0.0], [0.0]
    for rise in edges:
        fall = rise + width
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners_t, corners_v)


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

def divider_data(ratio, delay, period=200e-12, release=1.02e-9, first=15, fb_count=5):
    stop = release + (first + fb_count * ratio + 3) * period
    clock = np.arange(math.ceil(release / period), stop / period) * period
    clock = clock[clock > release]
    fb = [clock[first - 1 + k * ratio] + delay for k in range(fb_count)]
    time, clock_wave = trapezoid(clock, period / 2, stop)
    _, fb_wave = trapezoid(fb, 4 * period, stop)
    return {"time": time, "v(in0)": clock_wave, "v(fb0)": fb_wave,
            "i(Vdd0)": np.full(len(time), -1e-4)}, release


def test_divider_delay_count_and_start():
    data, release = divider_data(20, 37e-12)
    item = blockfit.divider_edges(data, VDD, [4], release)[0]
    assert item["counts"] == [20] * blockfit.FB_PERIODS
    assert item["first"] == 15
    assert item["delay"] == pytest.approx(37e-12, abs=0.05e-12)
    assert item["power"] == pytest.approx(1e-4 * VDD, rel=1e-6)


def test_divider_over_one_fb_period():
    data, release = divider_data(20, 37e-12, fb_count=2)
    item = blockfit.divider_edges(data, VDD, [4], release, fb_periods=1)[0]
    assert item["counts"] == [20]
    assert item["delay"] == pytest.approx(37e-12, abs=0.05e-12)
    with pytest.raises(blockfit.CheckError):
        blockfit.divider_edges(data, VDD, [4], release, fb_periods=2)


def test_divider_delay_is_not_halved_or_doubled():
    short = blockfit.divider_edges(*divider_data(20, 30e-12)[:1], VDD, [4],
                                   divider_data(20, 30e-12)[1])[0]["delay"]
    long = blockfit.divider_edges(*divider_data(20, 60e-12)[:1], VDD, [4],
                                  divider_data(20, 60e-12)[1])[0]["delay"]
    assert long / short == pytest.approx(2.0, rel=1e-3)


def test_divider_figures_refuse_a_miscount_and_disagreeing_delays():
    good = blockfit.divider_edges(*divider_data(26, 40e-12)[:1], VDD, [10],
                                  divider_data(26, 40e-12)[1])
    figures = blockfit.divider_figures([(5e9, good), (6.5e9, good)])
    assert figures["delay"] == pytest.approx(40e-12, abs=0.05e-12)
    assert figures["start_cycles"] == 15
    wrong = blockfit.divider_edges(*divider_data(25, 40e-12)[:1], VDD, [10],
                                   divider_data(25, 40e-12)[1])
    with pytest.raises(blockfit.CheckError):
        blockfit.divider_figures([(5e9, wrong)])
    shifted = [dict(item, delay=item["delay"] + 100e-12) for item in good]
    with pytest.raises(blockfit.CheckError):
        blockfit.divider_figures([(5e9, good), (6.5e9, shifted)])
    with pytest.raises(blockfit.CheckError):
        blockfit.divider_figures([])


def test_divider_without_fb_edges_fails():
    data, release = divider_data(20, 37e-12)
    data["v(fb0)"] = np.zeros_like(data["time"])
    with pytest.raises(blockfit.CheckError):
        blockfit.divider_edges(data, VDD, [4], release)


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------

def detector_data(offset, late, delay):
    """Second clk edge at 2.15 ns, d ahead of it by offset, output after delay."""
    stop = 2.5e-9
    clk_time, clk = trapezoid([150e-12, 2150e-12], 150e-12, stop)
    _, d = trapezoid([2150e-12 - offset], 1e-9, stop)
    _, out = trapezoid([2150e-12 + delay], 1e-9, stop)
    quiet = np.zeros_like(out)
    return {"time": clk_time, "v(clk)": clk, "v(d)": d,
            "v(late)": out if late else quiet, "v(early)": quiet if late else out}


def test_detector_decision_offset_and_delay():
    late, pin, delay = blockfit.detector_decision(detector_data(12e-12, True, 31e-12), VDD)
    assert late is True
    assert pin == pytest.approx(12e-12, abs=0.05e-12)
    assert delay == pytest.approx(31e-12, abs=0.05e-12)
    late, pin, delay = blockfit.detector_decision(detector_data(-8e-12, False, 45e-12), VDD)
    assert late is False
    assert pin == pytest.approx(-8e-12, abs=0.05e-12)
    assert delay == pytest.approx(45e-12, abs=0.05e-12)


def test_detector_without_a_decision_fails():
    data = detector_data(12e-12, True, 31e-12)
    data["v(early)"] = data["v(late)"]
    with pytest.raises(blockfit.CheckError):
        blockfit.detector_decision(data, VDD)


def test_metastable_window_from_two_near_decisions():
    tau, far = 5e-12, 30e-12

    def delay(distance):
        return 25e-12 + tau * math.log(1e-12 / distance)

    near = [(1e-12, delay(1e-12)), (0.01e-12, delay(0.01e-12))]
    window, found = blockfit.metastable_window(0.8e-12, far, near)
    distance = 1e-12 * math.exp(-(2 * far - 25e-12) / tau)
    assert found == pytest.approx(tau, rel=1e-9)
    assert window == pytest.approx(0.8e-12 + 2 * distance, rel=1e-9)
    assert blockfit.metastable_window(-0.8e-12, far, near[::-1])[0] == pytest.approx(window)


def test_metastable_window_refuses_a_decision_that_gets_faster():
    with pytest.raises(blockfit.CheckError):
        blockfit.metastable_window(0.0, 30e-12, [(1e-12, 40e-12), (0.01e-12, 30e-12)])
    with pytest.raises(blockfit.CheckError):
        blockfit.metastable_window(0.0, 30e-12, [(1e-12, 40e-12)])


# ---------------------------------------------------------------------------
# Reference buffer
# ---------------------------------------------------------------------------

def test_refbuf_delay_and_duty():
    stop = 8.5e-9
    edges = np.array([0.5e-9, 4.5e-9])
    time, source = trapezoid(edges, 2e-9, stop)
    _, out = trapezoid(edges + 17e-12, 0.46 * 4e-9, stop, edge=20e-12)
    data = {"time": time, "v(ref_in)": source, "v(ref)": out, "i(Vdut)": np.full(len(time), -2e-6)}
    item = blockfit.refbuf_edges(data, VDD)
    assert item["delay"] == pytest.approx(17e-12, abs=0.05e-12)
    assert item["duty"] == pytest.approx(46.0, abs=0.01)
    assert item["rise"] == pytest.approx(0.6 * 20e-12, abs=0.2e-12)
    assert item["fall"] == pytest.approx(0.6 * 20e-12, abs=0.2e-12)
    data["v(ref)"] = np.zeros_like(out)
    with pytest.raises(blockfit.CheckError):
        blockfit.refbuf_edges(data, VDD)


# ---------------------------------------------------------------------------
# Proportional bank
# ---------------------------------------------------------------------------

def bank_frequencies(settings, unit=3e-15, period=160e-12, weights=None):
    weights = weights or {}
    result = []
    for setting in settings:
        units = sum(weights.get(1 << bit, 1.0) * (1 << bit) for bit in range(4) if setting >> bit & 1)
        result.append(1 / (period - unit * units))
    return result


def test_bank_settings_cover_each_bit_and_the_whole_bank():
    assert blockfit.bank_settings(4) == [0, 1, 2, 4, 8, 15]
    assert blockfit.bank_settings(1) == [0, 1]
    assert blockfit.bank_settings(4, single_bits=False) == [0, 15]


def test_unit_step_of_the_whole_bank_alone():
    settings = blockfit.bank_settings(4, single_bits=False)
    unit, error, weights = blockfit.unit_step(settings, bank_frequencies(settings),
                                              [1e3] * len(settings))
    assert unit == pytest.approx(3e-15, rel=1e-6)
    assert error > 0 and weights == {}
    slower = bank_frequencies(settings, unit=-3e-15)
    with pytest.raises(blockfit.CheckError):
        blockfit.unit_step(settings, slower, [1e3] * len(settings))


def test_unit_step_known_answer():
    settings = blockfit.bank_settings(4)
    unit, error, weights = blockfit.unit_step(settings, bank_frequencies(settings),
                                              [1e3] * len(settings))
    assert unit == pytest.approx(3e-15, rel=1e-6)
    assert error > 0
    assert all(weight == pytest.approx(1.0, rel=1e-6) for weight, _ in weights.values())


def test_bank_bit_weight_known_answer_and_scale():
    weight, error = blockfit.bank_bit_weight([(1.0, 0.1), (1.2, 0.1)], 3)
    assert weight == pytest.approx(8.8)
    assert error == pytest.approx(8 * 0.1 * 2 ** 0.5 / 2)
    weight, _ = blockfit.bank_bit_weight([(1.2, 0.1), (1.0, 0.1)], 0)
    assert weight == pytest.approx(1.1)


def test_bank_bit_weight_reads_a_dead_bit_as_zero_and_refuses_a_negative_one():
    weight, error = blockfit.bank_bit_weight([(0.0, 0.22), (-0.13, 0.18), (0.0, 0.53)], 3)
    assert weight == 0.0 and error > 0
    with pytest.raises(blockfit.CheckError):
        blockfit.bank_bit_weight([(-0.5, 0.01), (-0.4, 0.01)], 2)


def test_bank_bit_weight_refuses_garbled_input():
    for samples in ([], [(float("nan"), 0.1)], [(1.0, -0.1)], [(1.0,)]):
        with pytest.raises(blockfit.CheckError):
            blockfit.bank_bit_weight(samples, 1)


def test_unit_step_catches_a_double_bit():
    settings = blockfit.bank_settings(4)
    frequencies = bank_frequencies(settings, weights={4: 2.0})
    _, _, weights = blockfit.unit_step(settings, frequencies, [1e3] * len(settings))
    assert weights[4][0] > 1.5
    assert weights[1][0] < 1.0


def test_unit_step_refuses_a_slower_bank_and_missing_zero():
    settings = blockfit.bank_settings(4)
    slower = bank_frequencies(settings, unit=-3e-15)
    with pytest.raises(blockfit.CheckError):
        blockfit.unit_step(settings, slower, [1e3] * len(settings))
    with pytest.raises(blockfit.CheckError):
        blockfit.unit_step(settings[1:], bank_frequencies(settings[1:]), [1e3] * 5)
    with pytest.raises(blockfit.CheckError):
        blockfit.unit_step(settings, bank_frequencies(settings)[:-1], [1e3] * 5)


def bank_corner(tmp_path):
    return spice.Corner(name="tt_test", process="tt", vdd=VDD, temp=25.0, rscale=1.0, cscale=1.0,
                        header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                        workdir=tmp_path)


def test_bank_run_stops_from_the_fitted_period(tmp_path):
    corner = bank_corner(tmp_path)
    cycles = blockfit.BANK_SETTLE + blockfit.BANK_CYCLES
    assert blockfit.bank_stop(corner, 40, 200e-12) == pytest.approx(19.5 * 200e-12)
    rough = (cycles + 1) * dco_bench.estimated_period(corner, 40) * dco_bench.TIME_MARGIN
    assert blockfit.bank_stop(corner, 40) == pytest.approx(rough, rel=1e-3)
    assert blockfit.bank_stop(corner, 40, 300e-12) > blockfit.bank_stop(corner, 40, 200e-12)
    # the last edge read, two thirds of a period after a whole number of them
    assert blockfit.bank_stop(corner, 40, 200e-12) > (cycles + 0.7) * 200e-12
    with pytest.raises(blockfit.CheckError):
        blockfit.bank_stop(corner, 40, -200e-12)


def test_bank_deck_keeps_the_dco_bench_step(tmp_path):
    corner = bank_corner(tmp_path)
    runs = [(40, 512, 0), (40, 512, 8), (45, 512, 15)]
    text, stops = blockfit.bank_deck(corner, "bank", runs, {40: 200e-12})
    trans = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(trans) == 3
    for (band, _, _), fields, stop in zip(runs, trans, stops):
        step = dco_bench.estimated_period(corner, band) / dco_bench.STEPS_PER_CYCLE
        assert float(fields[1]) == pytest.approx(step, rel=1e-3)
        assert float(fields[4]) == pytest.approx(step, rel=1e-3)
        assert float(fields[2]) == pytest.approx(stop, rel=1e-5)
    assert stops[0] == stops[1] == pytest.approx(19.5 * 200e-12)
    assert stops[2] == blockfit.bank_stop(corner, 45)
    assert "alter Vprop3 dc = %g" % VDD in text and "echo \"tran_end_2 = $&tran_last\"" in text
    assert text.count("wrdata b40_f512_p08.dat") == 1 and text.count("tran_end =") == 1


# ---------------------------------------------------------------------------
# Fitted model
# ---------------------------------------------------------------------------

def model_fit(**changes):
    values = dict(corner="tt_test", a=[(300 - 3 * band) * 1e-12 for band in range(64)],
                  b=[-30e-15] * 64, unit=[3e-15] * 64, divider=60e-12, balance=-2.5e-12,
                  decision=32e-12, window=1.1e-12, refbuf=14e-12, refbuf_duty=49.5,
                  start_cycles=15, unit_ratio=0.1)
    values.update(changes)
    return blockfit.ModelFit(**values)


def test_band_tables_fill_from_the_nearest_fit():
    fits = {10: dcofit.BandFit(200e-12, -30e-15), 20: dcofit.BandFit(150e-12, -20e-15)}
    a, b, unit = blockfit.band_tables(fits, 0.1)
    assert len(a) == 64
    assert a[0] == a[15] == 200e-12
    assert a[16] == a[63] == 150e-12
    assert unit[10] == pytest.approx(3e-15)
    assert unit[20] == pytest.approx(2e-15)
    with pytest.raises(blockfit.CheckError):
        blockfit.band_tables(fits, -0.1)
    with pytest.raises(blockfit.CheckError):
        blockfit.band_tables({}, 0.1)


def test_period_code_and_preset():
    fit = model_fit()
    assert fit.period(10, 100, 2) == pytest.approx((270 - 3.0 - 0.006) * 1e-12)
    target = 1 / 250e-12
    band, code = fit.preset(target)
    assert fit.period(band, code) == pytest.approx(250e-12)
    assert abs(code - 511.5) <= 50
    assert fit.code(target, band, 4) - fit.code(target, band) == pytest.approx(-0.4)
    assert fit.lsb(band) == pytest.approx(30e-15 * fit.frequency(band, 512) ** 2)
    with pytest.raises(blockfit.CheckError):
        fit.preset(1 / 50e-12)


def test_model_card_holds_every_band():
    card = model_fit().model_card("dco_model", fb_delay="6e-11")
    for band in (0, 37, 63):
        assert "a_%02d=" % band in card and "b_%02d=" % band in card and "u_%02d=" % band in card
    assert "fb_delay=6e-11" in card
    assert all(line.startswith("+ ") for line in card.splitlines()[1:])


def test_fit_refuses_bad_tables():
    with pytest.raises(blockfit.CheckError):
        model_fit(b=[30e-15] * 64)
    with pytest.raises(blockfit.CheckError):
        model_fit(a=[200e-12] * 63)
    with pytest.raises(blockfit.CheckError):
        model_fit(unit=[-1e-15] * 64)


def test_fit_file_round_trip(tmp_path):
    fit = model_fit(run={"commit": "abc1234"})
    path = tmp_path / "model_fit.csv"
    fit.write_csv(path)
    back = blockfit.ModelFit.read_csv(path)
    assert back.corner == "tt_test"
    assert back.run["commit"] == "abc1234"
    assert back.a == pytest.approx(fit.a)
    assert back.unit == pytest.approx(fit.unit)
    assert back.balance == pytest.approx(fit.balance)
    assert back.start_cycles == 15


@pytest.mark.parametrize("damage", ["drop_band", "garble", "drop_scalar", "repeat", "no_corner"])
def test_fit_file_damage_fails(tmp_path, damage):
    path = tmp_path / "model_fit.csv"
    model_fit().write_csv(path)
    lines = path.read_text().splitlines()
    if damage == "drop_band":
        lines = [line for line in lines if not line.startswith("unit_ps,40,")]
    elif damage == "garble":
        lines = [line.replace("b_ps,12,", "b_ps,12,x") for line in lines]
    elif damage == "drop_scalar":
        lines = [line for line in lines if not line.startswith("balance_ps")]
    elif damage == "repeat":
        lines.append(next(line for line in lines if line.startswith("a_ps,3,")))
    else:
        lines = [line for line in lines if not line.startswith("# corner")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blockfit.CheckError):
        blockfit.ModelFit.read_csv(path)


# ---------------------------------------------------------------------------
# Timed ngspice run
# ---------------------------------------------------------------------------

def test_timed_run_reports_its_own_cpu(tmp_path):
    deck = "rc\nv1 a 0 pulse(0 1 0 1p 1p 1n 2n)\nr1 a b 1k\nc1 b 0 1p\n" \
           ".control\ntran 1p 20n\n" + spice.tran_end_lines() + "\n.endc\n.end\n"
    figures, _, cpu = blockfit.run_timed(deck, "rc", tmp_path, 20e-9)
    assert figures["tran_end"] == pytest.approx(20e-9)
    assert cpu > 0


def test_timed_run_that_stops_short_fails(tmp_path):
    deck = "rc\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1p 1n\n" + spice.tran_end_lines() \
           + "\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        blockfit.run_timed(deck, "short", tmp_path, 2e-9)


# ---------------------------------------------------------------------------
# Band rule
# ---------------------------------------------------------------------------

SHARES = (0.0, 0.1, 0.25, 0.3, 0.5, 0.6, 0.8, 0.9)
ANCHOR = 2
INNER  = [17, 18, 19, 20, 21, 22, 23]


def rule_periods(code=0, top=70e-12):
    """Periods that follow the chunk rule exactly, uneven inside each chunk."""
    size = blockfit.CHUNK_SIZE
    ends = [400e-12 / (1 + 0.25 * h) - 30e-15 * code for h in range(8)]
    periods = {}
    for band in range(56):
        h, inner = divmod(band, size)
        periods[band] = ends[h] + SHARES[inner] * (ends[h + 1] - ends[h])
    last = top - 30e-15 * code
    for inner in range(size):
        periods[56 + inner] = ends[7] + SHARES[inner] / SHARES[7] * (last - ends[7])
    return periods


def rule_results(code_periods):
    return {(band, code, 0): (1.0 / period, 0.0, 0.0)
            for code, periods in code_periods.items() for band, period in periods.items()}


def test_band_rule_rebuilds_periods_that_follow_it():
    assert blockfit.CHUNK_SIZE == 8
    periods = rule_periods()
    measured = {band: periods[band] for band in blockfit.chunk_ends() + INNER}
    rebuilt = blockfit.chunk_periods(measured, anchor=ANCHOR)
    assert rebuilt == pytest.approx([periods[band] for band in range(blockfit.BANDS)],
                                    rel=1e-12, abs=0)
    # band 19 takes 0.3 of its chunk's step, not the 3/8 of a straight line
    assert rebuilt[19] != pytest.approx(0.625 * periods[16] + 0.375 * periods[24], rel=1e-3, abs=0)


def test_band_rule_fits_and_its_error_at_check_bands():
    truth = {code: rule_periods(code) for code in blockfit.CURVE_CODES}
    fits = blockfit.rule_fits(rule_results(truth), anchor=ANCHOR)
    assert fits[37].b == pytest.approx(-30e-15, rel=1e-9)
    measured = {band: dcofit.fit_band(blockfit.CURVE_CODES,
                                      [1 / truth[code][band] for code in blockfit.CURVE_CODES])
                for band in (37, 50, 60)}
    lsb, _, pct, _ = blockfit.rule_error(fits, measured)
    assert lsb < 1e-6 and pct < 1e-6


def test_band_rule_error_fails_the_bound_by_a_known_miss():
    truth = {code: rule_periods(code) for code in blockfit.CURVE_CODES}
    fits = blockfit.rule_fits(rule_results(truth), anchor=ANCHOR)
    # band 37 measured 200 LSB slower at every code, band 50 exact
    measured = {37: dcofit.BandFit(fits[37].a + 200 * 30e-15, fits[37].b),
                50: dcofit.BandFit(fits[50].a, fits[50].b)}
    lsb, band, pct, _ = blockfit.rule_error(fits, measured)
    assert lsb == pytest.approx(200.0, rel=1e-6) and band == 37
    assert lsb > blockfit.RULE_LIMIT_LSB
    measured[50] = dcofit.BandFit(fits[50].a, fits[50].b * 1.1)
    _, _, pct, band = blockfit.rule_error(fits, measured)
    assert pct == pytest.approx(100 * (1 - 1 / 1.1), rel=1e-6) and band == 50
    assert pct > blockfit.RULE_LIMIT_PCT


def test_band_rule_picks_the_worst_check_band_in_both_orders():
    fits = {10: dcofit.BandFit(300e-12, -30e-15), 20: dcofit.BandFit(250e-12, -30e-15)}
    near = dcofit.BandFit(300e-12 + 5 * 30e-15, -30e-15)
    far = dcofit.BandFit(250e-12 - 40 * 30e-15, -31.5e-15)
    for measured in ({10: near, 20: far}, {20: far, 10: near}):
        lsb, lsb_band, pct, pct_band = blockfit.rule_error(fits, measured)
        assert lsb_band == 20 and lsb == pytest.approx((40 * 30 + 1023 * 1.5) / 31.5, rel=1e-6)
        assert pct_band == 20 and pct == pytest.approx(100 * (1 - 30 / 31.5), rel=1e-6)


def test_band_rule_refuses_missing_or_garbled_bands():
    periods = rule_periods()
    measured = {band: periods[band] for band in blockfit.chunk_ends() + INNER}
    with pytest.raises(blockfit.CheckError):
        blockfit.chunk_periods({k: v for k, v in measured.items() if k != 8}, anchor=ANCHOR)
    with pytest.raises(blockfit.CheckError):
        blockfit.chunk_periods(measured, anchor=3)
    with pytest.raises(blockfit.CheckError):
        blockfit.chunk_periods(dict(measured) | {19: float("nan")}, anchor=ANCHOR)
    with pytest.raises(blockfit.CheckError):
        blockfit.chunk_periods(dict(measured) | {24: periods[16]}, anchor=ANCHOR)
    with pytest.raises(blockfit.CheckError):
        blockfit.rule_error({}, {})
    with pytest.raises(blockfit.CheckError):
        blockfit.rule_error({}, {3: dcofit.BandFit(300e-12, -30e-15)})


def test_anchor_and_check_bands():
    assert blockfit.anchor_chunk(45) == 5
    assert blockfit.anchor_chunk(62) == 6
    with pytest.raises(blockfit.CheckError):
        blockfit.anchor_chunk(64)
    fits = {band: dcofit.BandFit(400e-12 - 5e-12 * band, -15e-15) for band in range(blockfit.BANDS)}
    measured = set(blockfit.chunk_ends())
    checks = blockfit.check_bands(fits, measured, targets=(5.0e9, 6.5e9))
    # 5.0 GHz lies between bands 38 and 39, 6.5 GHz between 47 and 48 (measured)
    assert checks == [38, 47]
