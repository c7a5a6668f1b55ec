# ===========================================================================
# test_jitter.py   jitter budget equations and kick measurement
# ===========================================================================
import math

import numpy as np
import pytest

from mamspineclock import jitter, noise

CARRIER = 6.0e9


# ---------------------------------------------------------------------------
# Impulse sensitivity
# ---------------------------------------------------------------------------

def synthetic_isf(phase):
    return 1e3 + 5e3 * np.cos(2 * np.pi * phase) - 2e3 * np.sin(4 * np.pi * phase)


def test_isf_recovered_from_kicks():
    phases = (np.arange(14) + 0.37) / 14
    charge = 1e-15
    shifts = synthetic_isf(phases) * charge
    fit = jitter.fit_isf(phases, shifts, np.full(14, charge), harmonics=2)
    assert fit.mean == pytest.approx(1e3, rel=1e-6)
    assert fit.cosines[0] == pytest.approx(5e3, rel=1e-6)
    assert fit.sines[1] == pytest.approx(-2e3, rel=1e-6)
    assert fit.rms() == pytest.approx(math.sqrt(1e6 + 12.5e6 + 2e6), rel=1e-6)
    probe = np.linspace(0, 1, 50, endpoint=False)
    assert np.allclose(fit(probe), synthetic_isf(probe), rtol=1e-6, atol=1e-3)


def test_isf_with_measurement_noise_within_a_few_percent():
    generator = np.random.default_rng(5)
    phases = generator.uniform(0, 1, 40)
    charge = 2e-15
    shifts = synthetic_isf(phases) * charge * (1 + generator.normal(0, 0.02, 40))
    fit = jitter.fit_isf(phases, shifts, np.full(40, charge), harmonics=2)
    assert fit.rms() == pytest.approx(math.sqrt(15.5e6), rel=0.03)


def test_isf_shift_moves_the_peak():
    fit = jitter.Isf(0.0, [1.0], [0.0])
    later = fit.shifted(0.25)
    assert later(np.array([0.25]))[0] == pytest.approx(1.0)
    assert later(np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("phases, shifts, charges", [
    ([0.1, 0.2, 0.3], [1, 2, 3], [1, 1, 1]),
    (np.arange(8) / 8, [1.0] * 7 + [float("nan")], [1.0] * 8),
    (np.arange(8) / 8, [1.0] * 8, [1.0] * 7),
    (np.arange(8) / 8, [1.0] * 8, [1.0] * 7 + [0.0]),
    (np.arange(8) / 4, [1.0] * 8, [1.0] * 8),
])
def test_isf_refuses_garbled_kicks(phases, shifts, charges):
    with pytest.raises(jitter.JitterError):
        jitter.fit_isf(phases, shifts, charges, harmonics=2)


def test_isf_refuses_bunched_phases():
    with pytest.raises(jitter.JitterError):
        jitter.fit_isf([0.5] * 9, [1.0] * 9, [1.0] * 9, harmonics=2)


# ---------------------------------------------------------------------------
# Noise integrals
# ---------------------------------------------------------------------------

def test_flat_phase_noise_integral():
    # -100 dBc/Hz from 1 to 100 MHz: sqrt(2 x 1e-10 x 99e6) rad at 6 GHz
    frequencies = np.logspace(5, 9, 41)
    dbc = np.full(41, -100.0)
    expected = math.sqrt(2e-10 * 99e6) / (2 * math.pi * CARRIER)
    assert expected == pytest.approx(3.7325e-12, rel=1e-4)
    assert jitter.rms_jitter(frequencies, dbc, CARRIER, 1e6, 100e6) == pytest.approx(expected, rel=1e-9)


def test_sloped_phase_noise_integral_is_exact_between_points():
    frequencies = np.array([1e5, 1e9])
    dbc = np.array([-60.0, -140.0])
    # L = 1e-8 (1 MHz / f)^2, so the integral is 1e-8 x 1e12 x (1/1e6 - 1/1e8)
    expected = math.sqrt(2 * 1e-8 * 1e12 * (1e-6 - 1e-8)) / (2 * math.pi * CARRIER)
    assert jitter.rms_jitter(frequencies, dbc, CARRIER, 1e6, 1e8) == pytest.approx(expected, rel=1e-9)


def test_integral_refuses_range_outside_data_and_garbled_psd():
    frequencies = np.logspace(6, 8, 5)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequencies, np.ones(5), 1e5, 1e8)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequencies, [1, 1, -1, 1, 1], 1e6, 1e8)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequencies[::-1], np.ones(5), 1e6, 1e8)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequencies, np.ones(4), 1e6, 1e8)


def test_white_fm_mapping_of_the_plan():
    # -85 dBc/Hz at 1 MHz from 6 GHz is c = 8.8e-17 s, 0.59 ps a 4 ns cycle
    sigma = jitter.white_fm_per_cycle(-85.0, 1e6, CARRIER, 4e-9)
    assert sigma == pytest.approx(0.593e-12, rel=0.005)
    # the same drift through the phase-noise formula gives -85 back
    c = sigma ** 2 / 4e-9
    dbc = jitter.phase_noise_dbc([1e6], [2 * c], CARRIER)[0]
    assert dbc == pytest.approx(-85.0, abs=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.white_fm_per_cycle(float("nan"), 1e6, CARRIER, 4e-9)


def test_drift_of_white_and_flicker_noise():
    # constant sensitivity h: white gives h^2 S, flicker (h sqrt S)^2 too
    h = np.full(8, 2e3)
    white = np.full(8, 1e-22)
    flicker = np.full((8, 3), 4e-22)
    assert np.allclose(jitter.drift_psd(h, white, flicker), 4e6 * 5e-22)
    # a sensitivity that averages to zero keeps white noise but drops flicker
    h = 2e3 * np.cos(2 * np.pi * np.arange(8) / 8)
    result = jitter.drift_psd(h, white, flicker)
    assert np.allclose(result, 2e6 * 1e-22, rtol=1e-9, atol=1e-40)


def test_drift_refuses_mismatched_rows():
    with pytest.raises(jitter.JitterError):
        jitter.drift_psd(np.ones(8), np.ones(7), np.ones((8, 3)))
    with pytest.raises(jitter.JitterError):
        jitter.drift_psd(np.ones(8), np.ones(8), np.ones((8, 3)) * -1)


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def test_detector_gain():
    assert jitter.detector_gain(1e-12) == pytest.approx(0.79788e12, rel=1e-5)
    assert jitter.detector_gain(2e-12) == pytest.approx(0.5 * jitter.detector_gain(1e-12))
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(jitter.JitterError):
            jitter.detector_gain(bad)


def test_first_order_loop_bandwidth():
    # a proportional gain k a cycle with no latency closes at k fr / 2 pi
    loop = jitter.Loop(proportional=0.2e-12, integral=1e-20, latency=0, reference=250e6)
    grid = np.logspace(3, math.log10(125e6), 600)
    closure = jitter.close_loop(loop, {"ring": np.full(600, 1e-30)}, {"input": 1e-12}, grid)
    k = closure.gain * loop.proportional
    assert closure.bandwidth() == pytest.approx(k * 250e6 / (2 * math.pi), rel=0.1)


def test_detector_jitter_is_self_consistent():
    loop = jitter.Loop(proportional=0.2e-12, integral=0.005e-12, latency=1, reference=250e6)
    grid = np.logspace(3, math.log10(125e6), 400)
    drift = {"ring": 4e-14 * np.ones(400)}
    closure = jitter.close_loop(loop, drift, {"input": 0.3e-12}, grid)
    assert closure.gain == pytest.approx(math.sqrt(2 / math.pi) / closure.sigma)
    # error PSD again from the closed gain integrates to the same sigma
    forward = loop.forward(grid)
    open_loop = closure.gain * forward
    step = np.abs(1 - np.exp(-2j * np.pi * grid / 250e6)) ** 2
    error = (drift["ring"] * 16e-18 / step + 2 * 0.09e-24 / 250e6) / np.abs(1 + open_loop) ** 2
    error = error + 2 * jitter.QUANTIZATION / 250e6 * np.abs(forward / (1 + open_loop)) ** 2
    sigma = math.sqrt(jitter.integrate(grid, error, grid[0], grid[-1]))
    assert sigma == pytest.approx(closure.sigma, rel=1e-3)
    # ring noise well inside the loop is suppressed, well outside it is not
    ring = closure.closed["ring"] / closure.free["ring"]
    assert ring[0] < 1e-3 and ring[-1] > 0.3


def test_loop_refuses_bad_gains_and_grid():
    with pytest.raises(jitter.JitterError):
        jitter.Loop(proportional=-1e-12, integral=1e-15, latency=1, reference=250e6)
    loop = jitter.Loop(proportional=0.2e-12, integral=1e-15, latency=1, reference=250e6)
    with pytest.raises(jitter.JitterError):
        jitter.close_loop(loop, {"ring": np.ones(10)}, {}, np.logspace(3, 9, 10))
    with pytest.raises(jitter.JitterError):
        jitter.close_loop(loop, {}, {}, np.logspace(3, 8, 10))
    with pytest.raises(jitter.JitterError):
        jitter.close_loop(loop, {"ring": np.ones(9)}, {}, np.logspace(3, 8, 10))


def test_share_in_both_orders():
    assert jitter.share({"a": 3.0, "b": 1.0}) == {"a": 75.0, "b": 25.0}
    assert jitter.share({"b": 1.0, "a": 3.0}) == {"b": 25.0, "a": 75.0}
    with pytest.raises(jitter.JitterError):
        jitter.share({"a": 0.0})


# ---------------------------------------------------------------------------
# Kick measurement and probed cells
# ---------------------------------------------------------------------------

def test_kick_shift_from_edges():
    period = 1 / CARRIER
    edges = np.arange(60) * period + 5e-12
    kicks = [10.3 * period + 5e-12, 30.8 * period + 5e-12]
    edges[11:] += 0.4e-12
    edges[31:] -= 0.9e-12
    phases, shifts = noise.kick_shifts(edges, kicks)
    # the second kick's phase counts from an edge already 0.4 ps late
    assert np.allclose(phases, [0.3, 0.8 - 0.4e-12 * CARRIER], atol=1e-6)
    assert np.allclose(shifts, [0.4e-12, -0.9e-12], atol=1e-17)


def test_kick_shift_refuses_kick_without_edges():
    period = 1 / CARRIER
    edges = np.arange(20) * period
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges, [0.5 * period])
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges, [18.5 * period])


def test_probe_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt nfin=2\n"
                       "Nn y a vss vss nmos_lvt nfin=2\n.ends inv\n")
    text = noise.probe_cell(netlist, "inv", ["y"])
    assert text.splitlines()[0] == ".subckt inv_probe a y vdd vss y"
    with pytest.raises(noise.NoiseError):
        noise.probe_cell(netlist, "inv", ["mid"])
    with pytest.raises(noise.NoiseError):
        noise.probe_cell(netlist, "nand", ["y"])
