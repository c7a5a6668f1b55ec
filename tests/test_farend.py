# ===========================================================================
# test_farend.py   far-end clock figures of the loop run
# ===========================================================================
import numpy as np
import pytest

from mamspineclock import farend

PERIOD = 153.85e-12


def square(period=PERIOD, duty=0.5, cycles=40, start=10e-12, step=0.25e-12, edge=5e-12,
           swing=0.7, wobble=None):
    """Trapezoid clock with a known duty, period and optional per-cycle shift."""
    time = np.arange(0.0, start + (cycles + 1) * period, step)
    shift = np.zeros(cycles + 2) if wobble is None else np.asarray(wobble)
    value = np.zeros_like(time)
    for k in range(cycles + 1):
        rise = start + k * period + shift[k]
        fall = rise + duty * period
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        value = np.maximum(value, np.where(time < fall, up, 1 - down) * ((time > rise - edge)
                                                                          & (time < fall + edge)))
    return time, swing * value


def test_differential_edges_and_duty_of_a_known_clock():
    time, plus = square(duty=0.45)
    minus = 0.7 - plus
    rises = farend.differential_edges(time, plus, minus, "rise")
    falls = farend.differential_edges(time, plus, minus, "fall")
    assert rises[0] == pytest.approx(10e-12, abs=0.05e-12)
    assert np.diff(rises) == pytest.approx(PERIOD, abs=0.05e-12)
    assert farend.duty_pct(rises, falls) == pytest.approx(45.0, abs=0.1)


def test_swapped_lines_give_the_complement_duty():
    time, plus = square(duty=0.45)
    minus = 0.7 - plus
    rises = farend.differential_edges(time, minus, plus, "rise")
    falls = farend.differential_edges(time, minus, plus, "fall")
    assert farend.duty_pct(rises, falls) == pytest.approx(55.0, abs=0.1)


def test_period_jitter_of_a_known_wobble():
    wobble = [0.0, 1e-12] * 21
    edges = np.array([k * PERIOD + wobble[k] for k in range(40)])
    figures = farend.period_jitter(edges)
    assert figures["mean"] == pytest.approx(PERIOD, rel=1e-3)
    assert figures["pp"] == pytest.approx(2e-12, rel=1e-6)
    assert figures["rms"] == pytest.approx(1e-12, rel=1e-2)
    doubled = farend.period_jitter(np.array([k * PERIOD + 2 * wobble[k] for k in range(40)]))
    assert doubled["pp"] == pytest.approx(2 * figures["pp"], rel=1e-6)


def test_period_jitter_refuses_few_or_unordered_edges():
    with pytest.raises(farend.FarEndError):
        farend.period_jitter([0.0, PERIOD, 2 * PERIOD])
    with pytest.raises(farend.FarEndError):
        farend.period_jitter([0.0, 2 * PERIOD, PERIOD, 3 * PERIOD, 4 * PERIOD])


def test_duty_refuses_a_missing_fall():
    rises = np.arange(6) * PERIOD
    falls = rises[:-1] + 0.5 * PERIOD
    falls = np.delete(falls, 2)
    with pytest.raises(farend.FarEndError):
        farend.duty_pct(rises, falls)


def test_edge_delay_of_a_known_shift():
    source = np.arange(30) * PERIOD
    delays = farend.edge_delays(source, source[3:] + 60e-12, PERIOD)
    assert delays == pytest.approx(60e-12, abs=1e-18)
    delays = farend.edge_delays(source, source[3:] + 120e-12, PERIOD)
    assert delays == pytest.approx(120e-12, abs=1e-18)


def test_edge_delay_refuses_an_edge_before_the_source_or_too_late():
    source = np.arange(10) * PERIOD + 100e-12
    with pytest.raises(farend.FarEndError):
        farend.edge_delays(source, [50e-12], PERIOD)
    with pytest.raises(farend.FarEndError):
        farend.edge_delays(source[:1], [100e-12 + 1.5 * PERIOD], PERIOD)
    with pytest.raises(farend.FarEndError):
        farend.edge_delays([], [1e-9], PERIOD)


def test_gate_open_time_and_a_closed_gate():
    time, gated = square(start=1e-9, cycles=5)
    assert farend.gate_open_time(time, gated, 0.35) == pytest.approx(1e-9, abs=0.05e-12)
    with pytest.raises(farend.FarEndError):
        farend.gate_open_time(time, np.zeros_like(time), 0.35)


def test_switched_count_sees_a_dead_far_end():
    source = np.arange(100) * PERIOD
    seen, expected = farend.switched_count(source, source + 60e-12, 10 * PERIOD, 90 * PERIOD,
                                           PERIOD)
    assert seen == 80 and expected == 79
    seen, expected = farend.switched_count(source, [], 10 * PERIOD, 90 * PERIOD, PERIOD)
    assert seen == 0 and expected == 79


def test_garbled_lines_fail():
    time, plus = square()
    with pytest.raises(ValueError):
        farend.differential_edges(time, plus, plus[:-3])
    broken = plus.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        farend.differential_edges(time, broken, 0.7 - plus)


def wrdata(path, time, columns):
    names = ["time"] + list(columns)
    lines = [" ".join(names)]
    for k in range(len(time)):
        lines.append(" ".join("%.12e" % value for value in
                              [time[k]] + [columns[name][k] for name in columns]))
    path.write_text("\n".join(lines) + "\n")


def test_run_folder_edges_pair_the_falling_dco_edge(tmp_path):
    time, out = square(duty=0.4, cycles=12)
    _, late = square(duty=0.4, cycles=12, start=10e-12 + 40e-12)
    gate = np.where(time > 0.5e-9, 0.7, 0.0)
    wrdata(tmp_path / "waves.txt", time, {"v(out)": out, "v(gp)": gate, "v(fp)": 0.7 - late,
                                          "v(fn)": late})
    edges = farend.edges_from_wrdata(tmp_path / "waves.txt", 0.7)
    farend.write_edges(tmp_path / "edges.txt", edges)
    kept = farend.read_edges(tmp_path / "edges.txt")
    assert kept["gate"] == pytest.approx([0.5e-9], abs=0.3e-12)
    figures = farend.spine_figures(kept, time[-1], PERIOD)
    assert figures["delay"] == pytest.approx(40e-12, abs=0.05e-12)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.1)
    assert figures["period_mean"] == pytest.approx(PERIOD, rel=1e-4)


def test_kept_edges_refuse_a_garbled_line(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("dco 1e-9\nfar_rise one\n")
    with pytest.raises(farend.FarEndError):
        farend.read_edges(path)
    path.write_text("dco 1e-9\nwobble 2e-9\n")
    with pytest.raises(farend.FarEndError):
        farend.read_edges(path)
    with pytest.raises(farend.FarEndError):
        farend.read_edges(tmp_path / "none.txt")
