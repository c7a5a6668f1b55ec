# ===========================================================================
# test_loop_bench.py   lock verdict and step figures of the loop bench
# ===========================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402


def rows_from(phases, decisions=None, lol=None):
    rows = []
    for index, phase in enumerate(phases):
        late = decisions[index] if decisions is not None else int(phase > 0)
        rows.append({"cycle": index + 1, "phase_ps": phase, "late": late, "early": 1 - late,
                     "lol": 0 if lol is None else lol[index], "cal_fail": 0,
                     "fine": 256, "prop": late, "integrator": 65536, "lock": 0})
    return rows


def settling_trace(settle=20, count=60, pp=1.2):
    """Ramp from 10 ps to the lock point, then a 4-cycle limit cycle."""
    pattern = [pp / 2, pp / 6, -pp / 6, -pp / 2]
    phases = []
    for cycle in range(count):
        if cycle < settle:
            phases.append(10.0 - 10.0 * cycle / settle)
        else:
            phases.append(pattern[cycle % 4])
    return phases


def test_settled_trace_is_locked_with_the_true_limit_cycle():
    figures, window = loop.lock_figures(rows_from(settling_trace()))
    assert figures["locked"] == 1
    assert window[0] >= 18
    assert figures["dj_pp_ps"] == pytest.approx(1.2)
    assert 19 <= figures["settle_cycle"] <= 21


def test_late_settling_is_not_locked():
    figures, _ = loop.lock_figures(rows_from(settling_trace(settle=40)))
    assert figures["settle_cycle"] > loop.SETTLE_LIMIT
    assert figures["locked"] == 0


def test_drifting_trace_never_settles():
    phases = [10.0 - 0.2 * cycle for cycle in range(60)]
    figures, _ = loop.lock_figures(rows_from(phases))
    assert figures["settle_cycle"] > loop.SETTLE_LIMIT
    assert figures["locked"] == 0


def test_long_run_after_settling_refuses_lock():
    phases = settling_trace()
    decisions = [int(p > 0) for p in phases]
    for cycle in range(30, 50):
        decisions[cycle] = 1
    figures, _ = loop.lock_figures(rows_from(phases, decisions))
    assert figures["longest_run_locked"] >= 20
    assert figures["locked"] == 0


def test_loss_of_lock_event_refuses_lock():
    lol = [0] * 60
    lol[45] = 1
    figures, _ = loop.lock_figures(rows_from(settling_trace(), lol=lol))
    assert figures["lol_events"] == 1
    assert figures["locked"] == 0


def test_missing_edge_fails():
    phases = settling_trace()
    phases[33] = math.nan
    with pytest.raises(loop.BenchError):
        loop.lock_figures(rows_from(phases))


def test_step_correction_against_the_open_loop_ramp():
    lsb, target = 1.2e6, 6.5e9
    per_cycle = loop.STEP_LSB * lsb / target * 4e-9 * 1e12
    dead = [0.0] * (loop.STEP_CYCLE + 1) + [-per_cycle * k for k in range(1, 50)]
    figures = loop.step_figures(rows_from(dead), lsb, target)
    assert figures["step_correction_ps"] == pytest.approx(0.0, abs=1e-9)
    half = [0.0] * (loop.STEP_CYCLE + 1) + [-0.5 * per_cycle * k for k in range(1, 50)]
    figures = loop.step_figures(rows_from(half), lsb, target)
    assert figures["step_correction_ps"] == pytest.approx(figures["step_ramp_ps"] / 2)
    assert figures["step_correction_ps"] > 0


# ---------------------------------------------------------------------------
# Transistor run started in lock
# ---------------------------------------------------------------------------

def bang_bang(count=41, start=0.0, balance=-2.6, step=0.25, sign=1):
    """Offsets of a first-order loop whose correction lags a cycle."""
    phases, decisions = [start], []
    for k in range(count):
        decisions.append(int(phases[-1] > balance))
        previous = decisions[k - 1] if k else decisions[0]
        move = -step if previous else step
        phases.append(phases[-1] + sign * move)
    return phases[:count], decisions


def test_hold_right_sign_and_count():
    phases, decisions = bang_bang()
    figures, window = loop.hold_figures(rows_from(phases, decisions))
    assert figures["count_ok"] == 1
    assert figures["sign_ok"] == 1
    assert figures["step_after_late_ps"] < 0 < figures["step_after_early_ps"]
    assert figures["locked"] == 1
    assert window is not None


def imposed(sign):
    """Offsets whose step two cycles on follows a fixed decision pattern."""
    decisions = [(k * 7 + k // 3) % 2 for k in range(41)]
    phases = [0.0, 0.0]
    for k in range(39):
        phases.append(phases[-1] + sign * (-0.25 if decisions[k] else 0.25))
    return phases, decisions


def test_hold_sign_follows_the_decisions_in_both_orders():
    right, decisions = imposed(1)
    wrong, _ = imposed(-1)
    assert loop.hold_figures(rows_from(right, decisions))[0]["sign_ok"] == 1
    assert loop.hold_figures(rows_from(wrong, decisions))[0]["sign_ok"] == 0


def test_hold_slip_breaks_the_count():
    phases, decisions = bang_bang()
    for cycle in range(25, 41):
        phases[cycle] += 4e-9 / 26 * 1e12
    figures, _ = loop.hold_figures(rows_from(phases, decisions))
    assert figures["count_ok"] == 0


def test_hold_with_one_decision_sign_has_no_verdict():
    phases = [2.0 - 0.01 * cycle for cycle in range(41)]
    figures, _ = loop.hold_figures(rows_from(phases, [1] * 41))
    assert figures["sign_ok"] == 0
