# ===========================================================================
# test_pair_sweep.py   far-end pair sweep netlist, edges and choice
# ===========================================================================
import math
import re

import numpy as np
import pytest

from mamspineclock import pairsweep, spice, waveform
from mamspineclock import spinebench as spine
from tools import pair_sweep

PAIR = """* neighbour
.subckt farend_rx in out vdd vss
Nmp1   out   in    vdd   vdd   pmos_lvt  nfin=15
.ends farend_rx
.subckt farend_pair linep linen regen_en vdd vss
Nmp1   enb    regen_en  vdd   vdd   pmos_lvt  nfin=1   $ enable
Nmn1   enb    regen_en  vss   vss   nmos_lvt  nfin=1
Nmp2   hdn    enb       vdd   vdd   pmos_lvt  nfin=16  $ header
Nmp3   linen  linep     hdn   vdd   pmos_lvt  nfin=8
Nmn3   linen  linep     ftn   vss   nmos_lvt  nfin=8
Nmn2   ftn    regen_en  vss   vss   nmos_lvt  nfin=16
Nmp4   hdp    enb       vdd   vdd   pmos_lvt  nfin=16
Nmp5   linep  linen     hdp   vdd   pmos_lvt  nfin=8
Nmn5   linep  linen     ftp   vss   nmos_lvt  nfin=8
Nmn4   ftp    regen_en  vss   vss   nmos_lvt  nfin=16
Chdn   hdn    vss   {0.15f*wire*cscale}
.ends farend_pair
"""


def fins_of(text, device):
    block = pairsweep.pair_block(text)
    line = [line for line in block.splitlines() if line.split() and line.split()[0] == device][0]
    return int(re.search(r"nfin=(\d+)", line).group(1))


# ---------------------------------------------------------------------------
# Pair netlist
# ---------------------------------------------------------------------------

def test_pair_is_resized_with_header_and_footer_at_twice_the_inverter():
    text = pairsweep.pair_cells(PAIR, 24)
    for device in ("Nmp3", "Nmn3", "Nmp5", "Nmn5"):
        assert fins_of(text, device) == 24
    for device in ("Nmp2", "Nmn2", "Nmp4", "Nmn4"):
        assert fins_of(text, device) == 48
    assert fins_of(text, "Nmp1") == 1 and fins_of(text, "Nmn1") == 1
    assert pairsweep.pair_sizes(text) == (24, 48)
    assert "nfin=15" in text.split(".subckt farend_pair")[0]


def test_pair_of_zero_fins_keeps_only_its_ports():
    text = pairsweep.pair_cells(PAIR, 0)
    block = pairsweep.pair_block(text)
    assert block.splitlines() == [".subckt farend_pair linep linen regen_en vdd vss", ".ends farend_pair"]
    assert pairsweep.pair_sizes(text) == (0, 0)
    assert pairsweep.cells_id(text) == pairsweep.cells_id(PAIR)


@pytest.mark.parametrize("text", [
    PAIR.replace("farend_pair", "farend_other"),
    PAIR + PAIR[PAIR.index(".subckt farend_pair"):],
    PAIR.replace("Nmn5   linep  linen     ftp   vss   nmos_lvt  nfin=8\n", ""),
    PAIR.replace("Nmn3   linen  linep     ftn   vss   nmos_lvt  nfin=8", "Nmn3   linen  linep  ftn")])
def test_missing_or_garbled_pair_fails(text):
    with pytest.raises(spine.BenchError):
        pairsweep.pair_cells(text, 16)


def test_negative_size_fails():
    with pytest.raises(ValueError):
        pairsweep.pair_cells(PAIR, -8)


# ---------------------------------------------------------------------------
# Transition time
# ---------------------------------------------------------------------------

def trapezoid(rise, fall, high, low, cycles=6, step=0.1):
    """Clock from -1 to +1 with straight edges, times in ps."""
    period = rise + high + fall + low
    corners = [0.0, rise, rise + high, rise + high + fall, period]
    levels = [-1.0, 1.0, 1.0, -1.0, -1.0]
    time = np.arange(0.0, cycles * period, step)
    return time, np.interp(time % period, corners, levels)


def test_straight_edges_give_sixty_percent_of_their_length():
    time, value = trapezoid(rise=30.0, fall=60.0, high=70.0, low=40.0)
    rise, fall, swing = pairsweep.transition_times(time, value)
    assert np.allclose(rise, 18.0, atol=0.05)
    assert np.allclose(fall, 36.0, atol=0.05)
    assert swing == pytest.approx(2.0, abs=1e-9)
    assert len(rise) >= 4 and len(fall) >= 4


def test_sine_gives_its_arcsine_width():
    omega = 2 * math.pi * 5e9
    time = np.arange(0.0, 1.2e-9, 0.1e-12)
    rise, fall, swing = pairsweep.transition_times(time, 0.6 * np.sin(omega * time) + 0.05)
    expected = 2 * math.asin(0.6) / omega
    assert np.allclose(rise, expected, rtol=2e-3)
    assert np.allclose(fall, expected, rtol=2e-3)
    assert swing == pytest.approx(1.2, rel=1e-3)


def test_offset_and_scale_do_not_move_the_edges():
    time, value = trapezoid(rise=20.0, fall=40.0, high=60.0, low=80.0)
    rise, fall, _ = pairsweep.transition_times(time, 0.3 * value + 0.1)
    assert np.allclose(rise, 12.0, atol=0.05)
    assert np.allclose(fall, 24.0, atol=0.05)


@pytest.mark.parametrize("case", ["nan", "flat", "short", "lengths", "one edge"])
def test_garbled_record_fails(case):
    time, value = trapezoid(rise=30.0, fall=60.0, high=70.0, low=40.0)
    if case == "nan":
        value[100] = float("nan")
    elif case == "flat":
        value = np.zeros_like(time)
    elif case == "short":
        time, value = time[:1], value[:1]
    elif case == "lengths":
        value = value[:-1]
    else:
        keep = time < 250.0
        time, value = time[keep], value[keep]
    with pytest.raises(ValueError):
        pairsweep.transition_times(time, value)


def corner_in(folder):
    return spice.Corner(name="tt_0p70v_25c", process="tt", vdd=0.7, temp=25.0, rscale=1.0,
                        cscale=1.0, header=folder / "header.spice", netlist=folder / "cells.spice",
                        workdir=folder)


def test_far_end_reads_the_line_difference_in_the_window(tmp_path):
    clock = 5e9
    (tmp_path / "run").mkdir()
    time = np.arange(0.0, 8.4e-9, 0.5e-12)
    far_p = 0.35 + 0.35 * np.sin(2 * math.pi * clock * time)
    with open(tmp_path / "run" / "run.txt", "w") as handle:
        handle.write("time v(far_p) v(far_n)\n")
        for point, value in zip(time, far_p):
            handle.write("%.6e %.6e %.6e\n" % (point, value, 0.7 - value))
    rise, fall, swing = pairsweep.far_end(corner_in(tmp_path), clock, "run")
    expected = 2 * math.asin(0.6) / (2 * math.pi * clock)
    assert rise == pytest.approx(expected, rel=5e-3)
    assert fall == pytest.approx(expected, rel=5e-3)
    assert swing == pytest.approx(1.4, rel=1e-3)


def write_receivers(folder, name, clock, stop_after=None):
    (folder / name).mkdir()
    time = np.arange(0.0, 8.4e-9, 0.5e-12)
    wave = 0.35 + 0.35 * np.sin(2 * math.pi * clock * time)
    if stop_after is not None:
        wave[time > stop_after] = 0.7
    with open(folder / name / ("%s.txt" % name), "w") as handle:
        handle.write("time v(rx_p) v(rx_n)\n")
        for point, value in zip(time, wave):
            handle.write("%.6e %.6e %.6e\n" % (point, value, 0.7 - value))


def test_toggling_far_end_is_told_from_a_stuck_one(tmp_path):
    write_receivers(tmp_path, "runs", 5e9)
    write_receivers(tmp_path, "stops", 5e9, stop_after=3e-9)
    assert pairsweep.toggling(corner_in(tmp_path), 5e9, "runs")
    assert not pairsweep.toggling(corner_in(tmp_path), 5e9, "stops")
    with pytest.raises(waveform.WaveformError):
        pairsweep.toggling(corner_in(tmp_path), 5e9, "missing")


def test_far_end_without_its_file_or_columns_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        pairsweep.far_end(corner_in(tmp_path), 5e9, "run")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.txt").write_text("time v(rx_p)\n0 0\n1e-12 0.1\n")
    with pytest.raises(waveform.WaveformError):
        pairsweep.far_end(corner_in(tmp_path), 5e9, "run")


# ---------------------------------------------------------------------------
# Deck variants
# ---------------------------------------------------------------------------

def bench_deck(corner, clock_hz, regen, name):
    return "* jitter deck\n" + spine.control(name, ["v(clk)", "v(rx_p)", "v(rx_n)"]), 1e-9


def test_sweep_deck_writes_the_line_ends(tmp_path, monkeypatch):
    monkeypatch.setattr(spine, "jitter_deck", bench_deck)
    deck, _ = pairsweep.sweep_deck(corner_in(tmp_path), 6.5e9, True, "ja_regen_6p5")
    line = [line for line in deck.splitlines() if line.startswith("wrdata")]
    assert line == ["wrdata ja_regen_6p5.txt v(clk) v(rx_p) v(rx_n) v(far_p) v(far_n)"]


def test_sweep_deck_without_wrdata_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spine, "jitter_deck", lambda *args: ("* deck\n.end\n", 1e-9))
    with pytest.raises(spine.BenchError):
        pairsweep.sweep_deck(corner_in(tmp_path), 6.5e9, True, "ja_regen_6p5")


@pytest.mark.parametrize("regen, node", [(True, "vsup"), (False, "0")])
def test_offset_deck_sets_the_mode(tmp_path, regen, node):
    deck, _ = pairsweep.offset_deck(corner_in(tmp_path), 61, "run", [("xrxp.nmn1", 0.01)], "t", regen)
    assert re.findall(r"^Rregen\s+(\S+)\s+regen_req", deck, re.MULTILINE) == [node]
    assert "alter @n.xrxp.nmn1[delvtrand] = 0.010000" in deck


# ---------------------------------------------------------------------------
# Sweep table and choice
# ---------------------------------------------------------------------------

def rows_for(gains):
    """Sweep rows from {(wire, fins, clock): (on, off)} at one corner, None for stuck."""
    rows = []
    for (wire, fins, clock), (on, off) in gains.items():
        for mode, gain in (("regen", on), ("plain", off)):
            rows.append({"corner": "tt_0p70v_25c", "wire": wire, "fins": fins, "clock_ghz": clock,
                         "mode": mode, "far_end": "stuck" if gain is None else "toggles",
                         "ja_peak": float("nan") if gain is None else gain})
    return rows


def test_choice_needs_every_nominal_clock_and_then_the_best_doubled():
    gains = {}
    for clock in (5.0, 6.5):
        gains[(1, 0, clock)] = (1.05, 1.05)
        gains[(2, 0, clock)] = (1.20, 1.20)
    gains.update({(1, 8, 5.0): (1.04, 1.05), (1, 8, 6.5): (1.04, 1.05),
                  (2, 8, 5.0): (1.20, 1.21), (2, 8, 6.5): (1.19, 1.20),
                  (1, 16, 5.0): (1.03, 1.05), (1, 16, 6.5): (1.06, 1.05),
                  (2, 16, 5.0): (1.10, 1.30), (2, 16, 6.5): (1.10, 1.30),
                  (1, 24, 5.0): (1.04, 1.05), (1, 24, 6.5): (1.05, 1.05),
                  (2, 24, 5.0): (1.15, 1.20), (2, 24, 6.5): (1.16, 1.19)})
    fins, met, worst_nominal, worst_doubled = pair_sweep.choose(rows_for(gains))
    assert (fins, met) == (24, True)
    assert worst_nominal == pytest.approx(0.0)
    assert worst_doubled == pytest.approx(-0.03)


def test_stuck_far_end_rules_a_size_out():
    gains = {(1, 8, 5.0): (1.04, 1.05), (2, 8, 5.0): (1.20, 1.21),
             (1, 32, 5.0): (1.03, 1.05), (2, 32, 5.0): (None, 1.25)}
    assert pair_sweep.choose(rows_for(gains)) == (8, True, pytest.approx(-0.01), pytest.approx(-0.01))
    gains[(1, 8, 5.0)] = (None, 1.05)
    with pytest.raises(pair_sweep.InputError):
        pair_sweep.choose(rows_for(gains))


def test_choice_without_a_qualifying_size_says_so_and_takes_the_best_doubled():
    gains = {(1, 8, 5.0): (1.06, 1.05), (2, 8, 5.0): (1.2, 1.3),
             (1, 16, 5.0): (1.052, 1.05), (2, 16, 5.0): (1.3, 1.2),
             (1, 64, 5.0): (1.04, 1.05), (2, 64, 5.0): (1.1, None)}
    assert pair_sweep.choose(rows_for(gains)) == (8, False, pytest.approx(0.01), pytest.approx(-0.1))


def write_sweep(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    pairsweep.write_csv(path, pairsweep.SWEEP_COLUMNS, rows)


def whole_sweep():
    rows = []
    for fins in pairsweep.PAIR_FINS:
        for clock in spine.CLOCK_GHZ:
            for mode, _ in pairsweep.MODES:
                rows.append({"corner": "tt_0p70v_25c", "wire": 1, "fins": fins, "header_fins": 2 * fins,
                             "clock_ghz": clock, "mode": mode, "far_end": "toggles",
                             "ja_peak": 1.01, "rise_ps": 25.0,
                             "fall_ps": 24.0, "swing_mv": 1390.0, "power_mw": 0.9, "cpu_s": 9.0,
                             "cells": "abc"})
    return rows


def test_whole_sweep_is_read_back(tmp_path):
    path = tmp_path / "pair_sweep.csv"
    write_sweep(path, whole_sweep())
    rows = pair_sweep.read_sweep(path, "tt_0p70v_25c", 1)
    assert len(rows) == len(pairsweep.PAIR_FINS) * len(spine.CLOCK_GHZ) * 2
    assert rows[0]["fins"] == 0 and rows[-1]["ja_peak"] == pytest.approx(1.01)


def test_stuck_run_is_read_back_without_a_gain(tmp_path):
    path = tmp_path / "pair_sweep.csv"
    rows = whole_sweep()
    rows[-1].update(far_end="stuck", ja_peak=float("nan"), rise_ps=float("nan"),
                    fall_ps=float("nan"), swing_mv=float("nan"))
    write_sweep(path, rows)
    back = pair_sweep.read_sweep(path, "tt_0p70v_25c", 1)
    assert back[-1]["far_end"] == "stuck" and math.isnan(back[-1]["ja_peak"])


@pytest.mark.parametrize("case", ["missing", "short", "text", "nan", "wire", "repeat", "state"])
def test_missing_or_garbled_sweep_fails(tmp_path, case):
    path = tmp_path / "pair_sweep.csv"
    rows = whole_sweep()
    if case == "short":
        rows = rows[:-1]
    elif case == "text":
        rows[3]["ja_peak"] = "high"
    elif case == "nan":
        rows[3]["ja_peak"] = float("nan")
    elif case == "wire":
        rows[3]["wire"] = 2
    elif case == "repeat":
        rows[1] = dict(rows[0])
    elif case == "state":
        rows[3]["far_end"] = "latched"
    if case != "missing":
        write_sweep(path, rows)
    with pytest.raises(pair_sweep.InputError):
        pair_sweep.read_sweep(path, "tt_0p70v_25c", 1)
