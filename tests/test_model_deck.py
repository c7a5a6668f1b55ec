# ===========================================================================
# test_model_deck.py   behavioural loop deck, edges, noise and phases
# ===========================================================================
import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from mamspineclock import loopdeck
from mamspineclock import modelbench as model
from synthetic import fitted

T_REF = loopdeck.REF_PERIOD


def pwl_points(lines):
    numbers = " ".join(line.lstrip("+ ").rstrip(")") for line in lines[1:]).split()
    values = [float(text[:-1]) * 1e-12 if text.endswith("p") else float(text) for text in numbers]
    return np.array(values[0::2]), np.array(values[1::2])


# ---------------------------------------------------------------------------
# Reference edges
# ---------------------------------------------------------------------------

def test_first_ref_edge_leads_fb_by_the_phase_error():
    fit = fitted()
    setup = loopdeck.LoopSetup(n=26, fit=fit, phase_error_ps=10.0, cycles=20)
    period = fit.period(setup.band, setup.integrator >> loopdeck.FRACTION_BITS, 0)
    fb = loopdeck.DCO_START + 14.5 * period
    edges = loopdeck.reference_edges(setup)
    assert edges[0] == pytest.approx(fb - 10e-12, abs=1e-18)
    assert np.diff(edges) == pytest.approx(np.full(21, T_REF), abs=1e-18)
    late = loopdeck.reference_edges(loopdeck.LoopSetup(n=26, fit=fit, phase_error_ps=-10.0,
                                                       cycles=20))
    assert late[0] - edges[0] == pytest.approx(20e-12, abs=1e-18)


def test_cold_start_edges_follow_the_source_and_the_buffer():
    setup = loopdeck.LoopSetup(n=20, fit=fitted(), preset_start=False, ref_start=1e-9, cycles=10)
    assert setup.band == 32 and setup.integrator == 512 << loopdeck.FRACTION_BITS
    shift = 26e-12 + 2.5e-12
    assert loopdeck.reference_edges(setup)[0] == pytest.approx(1e-9 + 11e-12 - shift)


def test_jitter_tone_on_the_reference():
    setup = loopdeck.LoopSetup(n=26, fit=fitted(), cycles=400, tone=(1e-12, 10e6))
    plain = loopdeck.reference_edges(loopdeck.LoopSetup(n=26, fit=fitted(), cycles=400))
    shifted = loopdeck.reference_edges(setup) - plain
    assert np.max(np.abs(shifted)) == pytest.approx(1e-12, rel=0.01)
    amplitude, _ = loopdeck.measure.sine_amplitude(plain, shifted, 10e6)
    assert amplitude == pytest.approx(1e-12, rel=1e-3)


def test_reference_source_lands_just_past_each_crossing():
    edges = 1e-9 + np.arange(3) * T_REF
    times, values = pwl_points(loopdeck.reference_source(edges, 0.7))
    assert np.all(np.diff(times) > 0)
    for edge in edges:
        after = times[times > edge][0]
        assert after - edge == pytest.approx(0.01e-12, abs=1e-18)
        assert np.interp(edge, times, values) == pytest.approx(0.35, abs=1e-9)
    with pytest.raises(ValueError):
        loopdeck.reference_source(np.array([5e-12]), 0.7)


# ---------------------------------------------------------------------------
# Frequency noise
# ---------------------------------------------------------------------------

def test_noise_is_seeded_and_sized():
    setup = loopdeck.LoopSetup(n=26, fit=fitted(), cycles=20000, noise_ps=0.59, noise_seed=7)
    values = loopdeck.noise_values(setup)
    assert np.array_equal(values, loopdeck.noise_values(setup))
    assert np.std(values) * T_REF * 1e12 == pytest.approx(0.59, rel=0.02)
    other = loopdeck.noise_values(loopdeck.LoopSetup(n=26, fit=fitted(), cycles=20000,
                                                     noise_ps=0.59, noise_seed=8))
    assert not np.array_equal(values, other)
    quiet = loopdeck.noise_values(loopdeck.LoopSetup(n=26, fit=fitted(), cycles=20))
    assert not np.any(quiet)
    assert loopdeck.noise_source(np.arange(22) * T_REF + 1e-9, quiet) == ["vnoise noise 0 0"]


def test_noise_steps_at_the_reference_edges():
    edges = 1e-9 + np.arange(4) * T_REF
    values = np.array([1e-4, -2e-4, 3e-4, -4e-4])
    times, levels = pwl_points(loopdeck.noise_source(edges, values))
    for k in range(3):
        assert np.interp(edges[k] - T_REF / 4, times, levels) == pytest.approx(values[k])
        assert np.interp(edges[k] + T_REF / 4, times, levels) == pytest.approx(values[k + 1])
    with pytest.raises(ValueError):
        loopdeck.noise_source(edges, values[:3])


# ---------------------------------------------------------------------------
# Phases and edge times seen by the logic
# ---------------------------------------------------------------------------

def test_pairing_and_phase_known_answer():
    ref = 1e-9 + np.arange(6) * T_REF
    fb = ref + np.array([3e-12, -2e-12, 0.5e-12, 1e-12, -1e-12, 2.5e-9])
    _, offsets = loopdeck.pair_edges(ref, fb)
    assert offsets[:5] == pytest.approx([3e-12, -2e-12, 0.5e-12, 1e-12, -1e-12], abs=1e-20)
    assert np.isnan(offsets[5])
    rows = [{"ref_ns": edge * 1e9, "ref_ps": edge * 1e12 + 2.01, "fb_ps": 0.0}
            for edge in ref]
    rows[2]["fb_ps"] = fb[2] * 1e12 + 52.03
    loopdeck.attach_phases(rows, ref, fb, 2e-12, 52e-12)
    assert rows[1]["phase_ps"] == pytest.approx(-2.0, abs=1e-6)
    assert math.isnan(rows[5]["phase_ps"])
    assert rows[0]["ref_error_ps"] == pytest.approx(0.01, abs=1e-6)
    assert rows[2]["fb_error_ps"] == pytest.approx(0.03, abs=1e-6)
    assert math.isnan(rows[0]["fb_error_ps"])


def test_fb_logged_just_after_ref_is_not_compared():
    ref = 1e-9 + np.arange(2) * T_REF
    fb = ref - 50e-12 + np.array([0.3e-12, 20e-12])
    rows = [{"ref_ns": edge * 1e9, "ref_ps": edge * 1e12 + 2.01, "fb_ps": edge * 1e12 + 2.01}
            for edge in ref]
    rows[1]["fb_ps"] = fb[1] * 1e12 + 52.02
    loopdeck.attach_phases(rows, ref, fb, 2e-12, 52e-12)
    assert math.isnan(rows[0]["fb_error_ps"])
    assert rows[1]["fb_error_ps"] == pytest.approx(0.02, abs=1e-6)


def test_crossings_are_kept_and_the_waves_removed(tmp_path):
    time = np.arange(0, 12e-9, 0.5e-12)

    def pulses(rises, width):
        corners_t, corners_v = [0.0], [0.0]
        for rise in rises:
            corners_t += [rise - 5e-12, rise + 5e-12, rise + width - 5e-12, rise + width + 5e-12]
            corners_v += [0.0, 0.7, 0.7, 0.0]
        return np.interp(time, corners_t, corners_v)

    ref = pulses([1e-9, 5e-9, 9e-9], T_REF / 2)
    fb = pulses([1.003e-9, 5.003e-9, 9.003e-9], T_REF / 4)
    rows = ["time v(ref_in) v(fb)"] + ["%.15e %g %g" % item for item in zip(time, ref, fb)]
    (tmp_path / "waves.txt").write_text("\n".join(rows) + "\n")
    first = loopdeck.model_crossings(tmp_path, 0.7)
    assert not (tmp_path / "waves.txt").exists()
    again = loopdeck.model_crossings(tmp_path, 0.7)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert again[1] - again[0] == pytest.approx(3e-12, abs=1e-15)
    (tmp_path / "crossings.txt").write_text("ref 1e-9\nfb\n")
    with pytest.raises(loopdeck.SimulationError):
        loopdeck.model_crossings(tmp_path, 0.7)


def test_nearest_picks_either_side():
    values = np.array([1.0, 2.0, 4.0])
    assert list(loopdeck.nearest(values, [0.0, 1.4, 1.6, 3.1, 9.0])) == [1.0, 1.0, 2.0, 4.0, 4.0]
    assert list(loopdeck.nearest(np.array([5.0]), [1.0, 7.0])) == [5.0, 5.0]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_model_deck_has_no_transistor_and_probes_the_edges():
    setup = loopdeck.LoopSetup(n=23, fit=fitted(), cycles=10, noise_ps=0.59)
    deck = loopdeck.deck_path(setup).read_text()
    devices = [line for line in deck.splitlines() if line[:1] and line[0] in "NnXx"]
    assert [line.split()[0] for line in devices] == ["Ndco"]
    assert "wrdata waves.txt v(ref_in) v(fb)" in deck
    assert "rline" not in deck and "rref" not in deck
    text = loopdeck.run_text(setup)
    assert "fb_delay=0.000000000e+00" in text
    assert "start_cycles=14.500" in text
    assert "vnoise noise 0 pwl(" in text and "vref ref_in 0 pwl(" in text
    assert ".options" not in text and ".include" in text


def test_run_file_holds_what_the_deck_reads():
    fit = fitted()
    setups = [loopdeck.LoopSetup(n=26, fit=fit, cycles=4),
              loopdeck.LoopSetup(n=26, fit=fit, cycles=4, transistor={"refbuf", "bbpd"}),
              loopdeck.LoopSetup(n=26, fit=fit, cycles=4, band=37, integrator=1920000,
                                 transistor=set(loopdeck.LOOP_BLOCKS), pre_roll=2)]
    for setup in setups:
        deck = loopdeck.deck_path(setup).read_text()
        text = loopdeck.run_text(setup)
        assert loopdeck.RUN_FILE in text.splitlines()[0]
        assert ".include %s" % loopdeck.RUN_FILE in deck.splitlines()
        assigned = set(re.findall(r"^\s*(?:let|meas tran) (\w+)", deck, re.M))
        given = set(re.findall(r"^\.csparam (\w+)=", deck + text, re.M))
        assert set(re.findall(r"\$&(\w+)", deck)) - assigned <= given
        tested = re.findall(r"^\s*(?:if|while) (\w+) \S+ (\w+)", deck, re.M)
        assert {name for pair in tested for name in pair if not name.isdigit()} - assigned <= given
        parameters = set(re.findall(r"\b([a-z_]\w*)=", " ".join(
            line for line in text.splitlines() if line.startswith(".param"))))
        braced = set(re.findall(r"\b[a-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", deck))))
        assert braced <= parameters
        for line in deck.splitlines():
            if line.startswith(".include") and line.split()[1] != loopdeck.RUN_FILE:
                assert (loopdeck.DECKS / line.split()[1]).is_file()


# ---------------------------------------------------------------------------
# A short behavioural loop in ngspice
# ---------------------------------------------------------------------------

def test_behavioural_loop_edges_agree_with_crossings(tmp_path):
    fit = fitted()
    setup = model.settling_setup(fit, 23, phase_error_ps=5.0, cycles=40)
    setup.noise_ps = 0.59
    rows, seconds = model.phase_run(None, tmp_path / "loop", setup)
    assert len(rows) == 40
    assert seconds > 0
    assert rows[0]["phase_ps"] == pytest.approx(5.0, abs=1.0)
    errors = model.timing_errors(rows)
    assert errors["ref_error_ps"] < model.TIMING_LIMIT_PS
    assert errors["fb_error_ps"] < model.TIMING_LIMIT_PS


def test_build_compiles_once_for_runs_that_differ_in_their_deck(monkeypatch, tmp_path):
    compiled = []

    def run(command, cwd, **_):
        compiled.append(command[0])
        Path(cwd, command[command.index("-o") + 1]).write_text(command[0])

        class Result:
            returncode, stdout = 0, ""
        return Result

    monkeypatch.setattr(loopdeck.subprocess, "run", run)
    monkeypatch.setattr(loopdeck, "_BUILT", {})
    fit = fitted()
    setup = loopdeck.LoopSetup(n=26, fit=fit, phase_error_ps=1.0, cycles=20)
    loopdeck.build(tmp_path / "a", setup)
    loopdeck.build(tmp_path / "b", replace(setup, phase_error_ps=2.0))
    assert compiled == ["iverilog", "openvaf"]
    assert (tmp_path / "b" / "loop_top").read_text() == "iverilog"
    assert (tmp_path / "b" / "dco.osdi").read_text() == "openvaf"
    loopdeck.build(tmp_path / "c", replace(setup, n=20))
    assert compiled == ["iverilog", "openvaf"] * 2
    shutil.rmtree(tmp_path / "a")
    loopdeck.build(tmp_path / "d", replace(setup, n=20, phase_error_ps=3.0))
    assert compiled == ["iverilog", "openvaf"] * 2
