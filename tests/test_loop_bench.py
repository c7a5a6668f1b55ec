# ===========================================================================
# test_loop_bench.py   lock verdict, limit cycle and step figures
# ===========================================================================
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches import loop
from mamspineclock import farend, loopdeck
from synthetic import deck_lines, fitted


def rows_from(phases, decisions=None, lol=None, lock=None, fine=None, integrator=None,
              raised=None):
    rows = []
    for index, phase in enumerate(phases):
        late = decisions[index] if decisions is not None else int(phase > 0)
        rows.append({"cycle": index + 1, "phase_ps": phase, "late": late, "early": 1 - late,
                     "lol": 0 if lol is None else lol[index], "cal_fail": 0,
                     "fine": 512 if fine is None else fine[index], "prop": 6 * late,
                     "integrator": 512 * 4096 if integrator is None else integrator[index],
                     "state": 8, "lock": 0 if lock is None else lock[index],
                     "raised": 0 if raised is None else raised[index]})
    return rows


# ---------------------------------------------------------------------------
# Lock from the logic's outputs
# ---------------------------------------------------------------------------

def lock_trace(count=320, rise=67, drop=None, again=None):
    lock = [0] * count
    for k in range(rise - 1, count):
        lock[k] = 1
    if drop is not None:
        for k in range(drop - 1, (again or count + 1) - 1):
            lock[k] = 0
    return lock


def test_lock_asserted_and_held_is_locked():
    rows = rows_from([0.0] * 320, [k % 2 for k in range(320)], lock=lock_trace())
    verdict = loop.lock_verdict(rows)
    assert verdict["locked"] == 1
    assert verdict["lock_cycle"] == 67
    assert verdict["held_cycles"] == 254
    assert verdict["lol_events"] == 0 and verdict["lock_drops"] == 0


def test_lock_never_asserted_is_not_locked():
    verdict = loop.lock_verdict(rows_from([0.0] * 320, lock=[0] * 320))
    assert verdict["locked"] == 0
    assert verdict["lock_cycle"] is None


def test_loss_of_lock_event_refuses_lock():
    lol = [0] * 320
    lol[199] = 1
    verdict = loop.lock_verdict(rows_from([0.0] * 320, lol=lol, lock=lock_trace()))
    assert verdict["lol_cycles"] == [200]
    assert verdict["locked"] == 0


def test_lock_dropped_and_regained_is_not_locked():
    verdict = loop.lock_verdict(rows_from([0.0] * 320, lock=lock_trace(drop=150, again=160)))
    assert verdict["lock_drops"] == 1
    assert verdict["locked"] == 0


def test_lock_held_too_briefly_is_not_locked():
    short = loop.lock_verdict(rows_from([0.0] * 320, lock=lock_trace(rise=320 - 126)))
    assert short["held_cycles"] == 127 and short["locked"] == 0
    enough = loop.lock_verdict(rows_from([0.0] * 320, lock=lock_trace(rise=320 - 127)))
    assert enough["held_cycles"] == 128 and enough["locked"] == 1


def test_cal_fail_refuses_lock():
    rows = rows_from([0.0] * 320, lock=lock_trace())
    rows[5]["cal_fail"] = 1
    assert loop.lock_verdict(rows)["locked"] == 0


def test_longest_run_after_lock_in_both_orders():
    decisions = [k % 2 for k in range(320)]
    early = list(decisions)
    early[10:40] = [1] * 30
    late = list(decisions)
    late[100:120] = [0] * 20
    before = loop.lock_verdict(rows_from([0.0] * 320, early, lock=lock_trace()))
    after = loop.lock_verdict(rows_from([0.0] * 320, late, lock=lock_trace()))
    assert before["longest_run"] == 31 and before["longest_run_locked"] == 1
    assert after["longest_run"] == 21 and after["longest_run_locked"] == 21


def test_garbled_lock_column_fails():
    rows = rows_from([0.0] * 320, lock=lock_trace())
    rows[100]["lock"] = 2
    with pytest.raises(loop.BenchError):
        loop.lock_verdict(rows)
    del rows[100]["lock"]
    with pytest.raises(loop.BenchError):
        loop.lock_verdict(rows)
    with pytest.raises(loop.BenchError):
        loop.lock_verdict([])


# ---------------------------------------------------------------------------
# Settling and limit cycle
# ---------------------------------------------------------------------------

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


def test_settled_trace_gives_the_true_limit_cycle():
    figures, window = loop.settle_figures(rows_from(settling_trace()))
    assert window[0] >= 18
    assert figures["dj_pp_ps"] == pytest.approx(1.2)
    assert 19 <= figures["settle_cycle"] <= 21
    assert figures["periods"] >= loop.LIMIT_CYCLE_PERIODS
    assert figures["period_cycles"] == pytest.approx(4.0) and figures["period_longest"] == 4


def test_limit_cycle_periods():
    assert loop.limit_cycle_periods([1, 1, 0, 0] * 4) == 3
    assert loop.limit_cycle_periods([1, 0] * 5) == 4
    assert loop.limit_cycle_periods([1] * 12) == 0


def test_too_few_periods_give_no_limit_cycle():
    phases = settling_trace(settle=20, count=40)
    decisions = [1] * 20 + [1] * 7 + [0] * 7 + [1] * 6
    figures, window = loop.settle_figures(rows_from(phases, decisions))
    assert window is None
    assert "dj_pp_ps" not in figures


def test_drifting_trace_never_settles():
    phases = [10.0 - 0.2 * cycle for cycle in range(60)]
    figures, window = loop.settle_figures(rows_from(phases))
    assert figures["settle_cycle"] > 30
    assert window is None or figures["dj_pp_ps"] > 1.2


def test_missing_edge_fails():
    phases = settling_trace()
    phases[33] = math.nan
    with pytest.raises(loop.BenchError):
        loop.settle_figures(rows_from(phases))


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


# ---------------------------------------------------------------------------
# Reference phase step
# ---------------------------------------------------------------------------

KI = 88
HOLD_INTEGRATOR = 270 * 4096 + 1024


def step_pair(count=24, at=3, cell=0.225, integral=0.017, size=2.0, ki=KI, level=0.2):
    """Hold and step runs of one deck, the step run REF size ps later from row at.

    The hold run sits level ps late of balance. After the step the loop
    wins back cell ps a cycle and integral ps a cycle squared (halved), and
    its integrator falls ki a cycle until the phase crosses balance and
    rises after, so the response is known in closed form.
    """
    hold = rows_from([level] * count, integrator=[HOLD_INTEGRATOR] * count)
    phases, integrator, crossed = [], [], None
    for index in range(count):
        k = index - at
        delta = -size + cell * k + integral * k * (k + 1) / 2 if k >= 0 else 0.0
        phases.append(level + delta)
        if k >= 0 and crossed is None and (level + delta) * (level - size) < 0:
            crossed = k
        down = k if crossed is None else 2 * crossed - k
        integrator.append(HOLD_INTEGRATOR - ki * max(0, down) if k >= 0 else HOLD_INTEGRATOR)
    return hold, rows_from(phases, integrator=integrator)


def crossing_of(level=0.2, size=2.0, cell=0.225, integral=0.017):
    """Cycles after the step at which step_pair's phase is on balance, exactly."""
    a, b, c = integral / 2, cell + integral / 2, level - size
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def test_step_figures_of_a_known_loop():
    figures = loop.step_figures(step_pair(count=36)[1], cycle=4)
    exact = crossing_of()
    assert figures["step_cycle"] == 4
    assert figures["cycles_to_cross"] == pytest.approx(exact, rel=0.02)
    assert figures["crossing_cycle"] == pytest.approx(4 + figures["cycles_to_cross"])
    # the phase integrated from the step to the crossing, in closed form
    area = ((0.2 - 2.0) * exact + (0.225 + 0.0085) * exact ** 2 / 2 + 0.0085 * exact ** 3 / 3)
    assert figures["integrated_ps_cycles"] == pytest.approx(area, rel=0.02)
    assert figures["excursion_lsb"] == pytest.approx(-7 * KI / 4096)
    assert figures["offset_at_step_ps"] == pytest.approx(-1.8)


def test_step_figures_read_from_the_balance_and_the_other_way():
    hold, step = step_pair(count=36)
    for row in step:
        row["phase_ps"] += 0.7
    figures = loop.step_figures(step, balance_ps=0.7, cycle=4)
    assert figures["cycles_to_cross"] == pytest.approx(crossing_of(), rel=0.02)
    hold, step = step_pair(count=36, size=-2.0, cell=-0.225, integral=-0.017, level=-0.2, ki=-KI)
    figures = loop.step_figures(step, cycle=4)
    assert figures["cycles_to_cross"] == pytest.approx(crossing_of(), rel=0.02)
    assert figures["integrated_ps_cycles"] > 0 and figures["excursion_lsb"] > 0


def test_step_figures_catch_a_halved_cell_and_a_doubled_step():
    base = loop.step_figures(step_pair(count=36)[1], cycle=4)
    halved = loop.step_figures(step_pair(count=36, cell=0.1125, integral=0.0085)[1], cycle=4)
    assert halved["cycles_to_cross"] > 1.4 * base["cycles_to_cross"]
    doubled = loop.step_figures(step_pair(count=36, size=4.0)[1], cycle=4)
    assert abs(doubled["integrated_ps_cycles"]) > 2.5 * abs(base["integrated_ps_cycles"])


def test_loop_that_never_crosses_back_gives_no_agreement():
    with pytest.raises(loop.StepError):
        loop.step_figures(step_pair(cell=0.0, integral=0.0)[1], cycle=4)
    with pytest.raises(loop.StepError):
        loop.step_figures(step_pair(cell=-0.225, integral=-0.017)[1], cycle=4)


def test_garbled_step_runs_fail():
    hold, step = step_pair()
    step[6]["phase_ps"] = math.nan
    with pytest.raises(loop.BenchError):
        loop.step_figures(step, cycle=4)
    hold, step = step_pair()
    step[2]["cycle"] = 40
    with pytest.raises(loop.BenchError):
        loop.step_figures(step, cycle=4)
    hold, step = step_pair()
    del step[5]["integrator"]
    with pytest.raises(loop.BenchError):
        loop.step_figures(step, cycle=4)
    with pytest.raises(loop.BenchError):
        loop.step_figures(step_pair(count=3)[1], cycle=4)


def test_step_in_the_deck_is_the_fall_into_its_cycle():
    step = step_pair()[1]
    assert loop.step_in_deck(step, 2.0, cycle=4) == pytest.approx(2.0)
    # a REF that never moved, a step read in the wrong cycle, a step of the wrong sign
    with pytest.raises(loop.BenchError):
        loop.step_in_deck(step_pair(size=0.5)[1], 2.0, cycle=4)
    with pytest.raises(loop.BenchError):
        loop.step_in_deck(step_pair(at=5)[1], 2.0, cycle=4)
    with pytest.raises(loop.BenchError):
        loop.step_in_deck(step_pair(size=-2.0)[1], 2.0, cycle=4)
    with pytest.raises(loop.BenchError):
        loop.step_in_deck(step, 2.0, cycle=1)
    step[3]["phase_ps"] = math.nan
    with pytest.raises(loop.BenchError):
        loop.step_in_deck(step, 2.0, cycle=4)


def test_transistor_state_before_the_step():
    rows = limit_rows(60)
    state = loop.transistor_state(rows, -2.5)
    row = rows[loop.STATE_CYCLE - 1]
    assert state["cycle"] == loop.STATE_CYCLE == 35
    assert state["integrator"] == HOLD_INTEGRATOR + 11 * (loop.STATE_CYCLE - 1)
    assert state["sigma"] == row["sigma"] and state["cell"] == int(row["late"])
    assert state["phase_ps"] == pytest.approx(row["phase_ps"] + 2.5)
    lined = loop.before_state(rows)
    assert lined[1] is row and lined[loop.MODEL_STEP_EDGE]["cycle"] == loop.STEP_CYCLE
    with pytest.raises(loop.BenchError):
        loop.transistor_state(rows[:30], -2.5)
    with pytest.raises(loop.BenchError):
        loop.before_state(rows[:30])
    for row in rows:
        del row["sigma"]
    with pytest.raises(loop.BenchError):
        loop.transistor_state(rows, -2.5)


def test_step_size_from_the_limit_cycle():
    assert loop.step_size(1.1) == pytest.approx(loop.STEP_TIMES * 1.1)
    assert 3 <= loop.STEP_TIMES <= 4
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(loop.BenchError):
            loop.step_size(bad)


def test_step_run_must_stay_in_the_tracking_gear():
    figures = loop.step_figures(step_pair(count=36)[1], cycle=4)
    loop.tracking_response(dict(figures, longest_run=23), "test", (24, 72))
    with pytest.raises(loop.BenchError):
        loop.tracking_response(dict(figures, longest_run=24), "test", (24, 72))
    with pytest.raises(loop.BenchError):
        loop.tracking_response(dict(figures, longest_run=5, raises=1), "test", (24, 72))
    assert loop.run_limits() == (24, 72)


def test_error_catches_a_factor_of_two_and_a_swapped_sign():
    assert loop.error_pct(8.0, 4.0, 0.01) == pytest.approx(100.0)
    assert loop.error_pct(4.0, 8.0, 0.01) == pytest.approx(50.0)
    assert loop.error_pct(8.0, -8.0, 0.01) == pytest.approx(200.0)
    assert loop.error_pct(8.0, 7.0, 0.01) == pytest.approx(100 / 7)
    assert loop.error_pct(0.5, 0.0, 0.01) == pytest.approx(5000.0)


def test_agreement_of_equal_loops_and_of_a_halved_cell():
    transistor = loop.step_figures(step_pair(count=36)[1], cycle=4)
    same = loop.step_agreement(loop.step_figures(step_pair(count=36)[1], cycle=4), transistor)
    assert same["error_pct"] == pytest.approx(0.0, abs=1e-9)
    halved = loop.step_figures(step_pair(count=36, cell=0.1125, integral=0.0085)[1], cycle=4)
    agreement = loop.step_agreement(halved, transistor)
    assert agreement["crossing_error_pct"] > 40
    assert agreement["integrated_error_pct"] > 40
    assert agreement["error_pct"] == max(agreement["crossing_error_pct"],
                                         agreement["integrated_error_pct"],
                                         agreement["excursion_error_pct"])


def test_agreement_takes_the_worst_figure_in_both_orders():
    transistor = loop.step_figures(step_pair(count=36)[1], cycle=4)
    steep = loop.step_figures(step_pair(count=36, ki=2 * KI)[1], cycle=4)
    worse_excursion = loop.step_agreement(steep, transistor)
    assert worse_excursion["excursion_error_pct"] == pytest.approx(100.0)
    assert worse_excursion["crossing_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert worse_excursion["error_pct"] == pytest.approx(100.0)
    later = dict(transistor, cycles_to_cross=transistor["cycles_to_cross"] * 1.3)
    assert loop.step_agreement(later, transistor)["crossing_error_pct"] == pytest.approx(30.0)
    assert loop.step_agreement(transistor, later)["crossing_error_pct"] == pytest.approx(100 * 0.3 / 1.3)
    larger = dict(transistor, integrated_ps_cycles=transistor["integrated_ps_cycles"] * 1.5)
    assert loop.step_agreement(larger, transistor)["error_pct"] == pytest.approx(50.0)
    assert loop.step_agreement(transistor, larger)["error_pct"] == pytest.approx(100 / 3)
    swapped = dict(transistor, excursion_lsb=-transistor["excursion_lsb"])
    assert loop.step_agreement(swapped, transistor)["error_pct"] == pytest.approx(200.0)
    # the model's step comes at its own fourth edge, the transistors' at cycle 37
    moved = dict(transistor, step_cycle=37, crossing_cycle=transistor["crossing_cycle"] + 33)
    assert loop.step_agreement(moved, transistor)["error_pct"] == pytest.approx(0.0, abs=1e-9)


def scan_rows(phases, decisions):
    return rows_from(phases, decisions)


def test_matched_start_takes_the_transistors_decisions_and_nearest_phase():
    # transistor offsets at the detector pins, balance -2.5 ps: 0.25 ps at the step's cycle
    transistor = scan_rows([-2.2, -2.6, -2.3, -2.25, -2.1], [1, 0, 1, 0, 1])
    same = [0, 1, 0, 1]
    scans = [(0.00, scan_rows([0.3, -0.1, 0.2, 0.5, 0.4], [1] + same)),
             (0.05, scan_rows([0.3, -0.1, 0.2, 0.25, 0.4], [1] + [0, 1, 1, 1])),
             (0.10, scan_rows([0.3, -0.1, 0.2, 0.125, 0.4], [0] + same)),
             (0.15, scan_rows([0.3, -0.1, 0.2, 0.0, 0.4], [1] + same))]
    chosen, gap = loop.matched_start(scans, transistor, -2.5)
    assert chosen == 0.10 and gap == pytest.approx(0.125)
    assert loop.matched_start(list(reversed(scans)), transistor, -2.5)[0] == 0.10
    # equal gaps: the lower start
    tied = [(0.30, scan_rows([0, 0, 0, 0.375, 0], [1] + same)),
            (0.20, scan_rows([0, 0, 0, 0.125, 0], [1] + same))]
    assert loop.matched_start(tied, transistor, -2.5)[0] == 0.20
    # a balance read the wrong way round picks another start
    assert loop.matched_start(scans, transistor, 2.5)[0] == 0.15


def test_matched_start_without_a_match_or_too_short_fails():
    transistor = scan_rows([-2.2, -2.6, -2.3, -2.4, -2.1], [1, 0, 1, 0, 1])
    with pytest.raises(loop.StepError):
        loop.matched_start([(0.0, scan_rows([0.0] * 5, [1, 1, 1, 1, 1]))], transistor, -2.5)
    with pytest.raises(loop.BenchError):
        loop.matched_start([(0.0, scan_rows([0.0] * 3, [1, 0, 1]))], transistor, -2.5)
    with pytest.raises(loop.BenchError):
        loop.matched_start([(0.0, scan_rows([0.0] * 5, [1, 0, 1, 0, 1]))], transistor[:3], -2.5)


def test_scan_starts_on_a_grid_round_the_centre():
    assert loop.scan_starts(1.0, span=0.1, step=0.05) == pytest.approx([0.9, 0.95, 1.0, 1.05, 1.1])
    assert len(loop.scan_starts(0.0)) == 41


# ---------------------------------------------------------------------------
# Start from the model's limit cycle
# ---------------------------------------------------------------------------

def limit_rows(count=80):
    phases, decisions = bang_bang(count=count, start=3.0, balance=0.0)
    rows = rows_from(phases, decisions, integrator=[HOLD_INTEGRATOR + 11 * k for k in range(count)])
    for k, row in enumerate(rows):
        row["sigma"] = (37 * k) % 4096
    return rows


def test_steady_state_at_the_last_turn_to_late():
    rows = limit_rows()
    state = loop.steady_state(rows)
    turns = [k for k in range(1, len(rows)) if rows[k]["late"] == 1 and rows[k - 1]["late"] == 0]
    k = turns[-1]
    assert state["cycle"] == k + 1
    assert state["integrator"] == HOLD_INTEGRATOR + 11 * k and state["sigma"] == (37 * k) % 4096
    assert state["cell"] == 1 and state["phase_ps"] == pytest.approx(rows[k]["phase_ps"])


def test_steady_state_needs_a_limit_cycle_and_the_sigma_column():
    drifting = rows_from([3.0 - 0.1 * k for k in range(80)])
    for row in drifting:
        row["sigma"] = 0
    with pytest.raises(loop.BenchError):
        loop.steady_state(drifting)
    rows = limit_rows()
    for row in rows:
        del row["sigma"]
    with pytest.raises(loop.BenchError):
        loop.steady_state(rows)


def test_restart_moves_the_reference_by_the_code_the_cell_and_the_offset():
    preset = loop.preset_codes(curves_part(), {band: 6 for band in range(64)}, 26 / 4e-9)
    setup = replace(loop.transistor_setup(preset, 36, fit=fitted()), ref_shift=1e-12)
    whole = setup.integrator >> 12
    state = {"integrator": (whole + 1) << 12 | 99, "sigma": 1234, "cell": 1, "phase_ps": 0.4}
    moved = loop.restarted(setup, state)
    edge = loopdeck.lsb_edge_ps(setup) * loopdeck.start_advance(setup)
    # two cycles before the first REF edge, the start count and one FB period
    assert loopdeck.start_advance(setup) == pytest.approx(3 + setup.fit.start_cycles / 26)
    assert moved.ref_shift == pytest.approx(1e-12 + (-(1 + 0.6) * edge - 0.4) * 1e-12)
    assert (moved.integrator, moved.sigma, moved.cell) == ((whole + 1) << 12 | 99, 1234, 1)
    assert moved.phase_error_ps == 0.4
    later = loop.restarted(setup, dict(state, phase_ps=0.9))
    assert later.ref_shift == pytest.approx(moved.ref_shift - 0.5e-12)
    assert loopdeck.logic_parameters(moved)["SIGMA_RESET"] == 1234


def test_step_setup_delays_the_reference_after_the_hold_part():
    preset = loop.preset_codes(curves_part(), {band: 6 for band in range(64)}, 26 / 4e-9)
    setup = loop.transistor_setup(preset, 36, fit=fitted())
    step = loop.stepped_setup(setup, 2.0)
    assert step.cycles == loop.RUN_CYCLES and loop.STEP_CYCLE == loop.HOLD_CYCLES + 1 == 37
    # the power window ends at the hold part's last REF edge
    assert step.switching_edges == loop.HOLD_CYCLES
    assert ".csparam switching_edges=36" in loopdeck.run_text(step)
    assert ".csparam switching_edges=0" in loopdeck.run_text(setup)
    assert loop.hold_stop(step) == pytest.approx(setup.stop_time)
    assert step.stop_time - setup.stop_time == pytest.approx((loop.RUN_CYCLES - 36) * 4e-9)
    moved = loopdeck.source_starts(step)
    plain = loopdeck.source_starts(replace(setup, cycles=loop.RUN_CYCLES))
    assert np.allclose(moved[:36], plain[:36])
    assert np.allclose(moved[36:] - plain[36:], 2e-12)
    # the model's own step comes at its fourth edge
    setup = replace(setup, cycles=36)
    step = loop.stepped_setup(setup, 2.0, 36, loop.MODEL_STEP_EDGE)
    plain, moved = loopdeck.source_starts(setup), loopdeck.source_starts(step)
    # the transistor DCO runs two reference cycles before the first REF edge
    unrolled = replace(setup, pre_roll=0)
    assert plain[0] - loopdeck.source_starts(unrolled)[0] == pytest.approx(8e-9)
    assert setup.stop_time - unrolled.stop_time == pytest.approx(8e-9)
    with pytest.raises(ValueError):
        loopdeck.LoopSetup(n=26, fit=fitted(), transistor={"refbuf", "bbpd"}, pre_roll=2)
    assert np.allclose(moved[:3], plain[:3])
    assert np.allclose(moved[3:len(moved)] - plain[3:len(moved)], 2e-12)
    model_setup = replace(loop.preset_state(loop.settling_setup(fitted(), 40, 0.3),
                                            {"integrator": HOLD_INTEGRATOR, "sigma": 5, "cell": 0,
                                             "phase_ps": -0.3}), transistor=set(), max_step=1e-9,
                          logic_delay=10e-12, ref_shift=0.0)
    edges = loopdeck.reference_edges(model_setup)
    stepped = loop.stepped_setup(model_setup, 2.0, 30, loop.MODEL_STEP_EDGE)
    assert stepped.switching_edges == 0
    stepped_edges = loopdeck.reference_edges(stepped)
    assert np.allclose(stepped_edges[:3], edges[:3])
    assert np.allclose(stepped_edges[3:32] - edges[3:32], 2e-12)


def instances(setup):
    """First fields of the deck's device lines: {name: fields}."""
    return {line.split()[0]: line.split() for line in deck_lines(setup)
            if line[:1].isalpha() and not line.startswith(".")}


def test_settling_run_keeps_the_transistor_detector_and_the_noise():
    setup = loop.settling_setup(fitted(), 40, 0.345)
    assert setup.transistor == {"refbuf", "bbpd"} and not setup.model
    assert setup.noise_ps == pytest.approx(0.345) and setup.noise_seed == loop.SETTLE_NOISE_SEED
    assert setup.max_step == 2e-12 and setup.logic_delay == setup.bridge_delay
    assert setup.cycles == loop.SETTLE_CYCLES and setup.phase_error_ps == loop.SETTLE_ERROR_PS
    assert loopdeck.deck_name(setup) == "loop_settle.sp"
    devices = instances(setup)
    assert devices["xbbpd"][-1] == "bbpd" and devices["xrefbuf"][-1] == "refbuf"
    assert devices["Ndco"][-1] == "dco_model"
    assert devices["rref"][1:4] == ["ref_src", "ref_in", "50"]
    text = loopdeck.run_text(setup)
    assert "vnoise noise 0 pwl(" in text and "vref ref_src 0 pwl(" in text
    assert ".model dco_model dco" in text and "detector_model" not in text


def test_run_file_holds_the_stepped_reference_edges():
    preset = loop.preset_codes(curves_part(), {band: 6 for band in range(64)}, 26 / 4e-9)
    setup = loop.transistor_setup(preset, 8, fit=fitted())
    step = loop.stepped_setup(replace(setup, cycles=8), 2.0, 8)
    starts = loopdeck.source_starts(step)
    lines = loopdeck.run_text(step).splitlines()
    first = lines.index("vref ref_src 0 pwl(")
    source = lines[first:lines.index("+ )", first) + 1]
    numbers = " ".join(line.lstrip("+ ").rstrip(")") for line in source[1:]).split()
    times = np.array([float(text[:-1]) * 1e-12 for text in numbers[0::2]])
    rises = times[1::4]
    assert len(rises) == len(starts) == step.cycles + 2
    assert np.allclose(rises, starts, rtol=0, atol=2e-18)
    plain = loopdeck.source_starts(replace(setup, cycles=step.cycles))
    assert np.allclose(rises[loop.STEP_EDGE:] - plain[loop.STEP_EDGE:], 2e-12, rtol=0, atol=2e-18)
    assert np.allclose(rises[:loop.STEP_EDGE], plain[:loop.STEP_EDGE], rtol=0, atol=2e-18)


def test_balance_cycle_from_the_detector_balance():
    rows = rows_from([10.0 - k for k in range(20)])
    assert loop.balance_cycle(rows) == 11
    assert loop.balance_cycle(rows, balance_ps=-2.5) == 14
    assert loop.balance_cycle(rows, balance_ps=-12.0) is None


# ---------------------------------------------------------------------------
# Preset codes
# ---------------------------------------------------------------------------

def curves_part(bands=(46, 47), ratio=0.1):
    return {"curves": {str(band): [(300 - 3 * band) * 1e-12, -30e-15] for band in bands},
            "unit_ratio": ratio, "bit_weights": [1.0, 2.0, 4.0, 8.0], "bank": {}}


BLOCKS = {"divider": 26e-12, "start_cycles": 15, "balance": -2.5e-12, "decision": 18e-12,
          "window": 1e-12, "refbuf": 11e-12, "refbuf_duty": 50.0}


def test_preset_codes_centre_the_cell():
    target = 26 / 4e-9
    settings = {band: 6 for band in range(64)}
    preset = loop.preset_codes(curves_part(), settings, target)
    code = (1 / target - (300 - 3 * preset["band"]) * 1e-12 + 3e-15 * 3) / -30e-15
    assert preset["code"] == pytest.approx(code)
    assert preset["integrator"] == round(code * 4096)
    assert preset["cell_lsb"] == pytest.approx(0.6)
    assert preset["lsb_hz"] == pytest.approx(30e-15 * target ** 2)
    assert 0 <= code <= 1023


def test_preset_band_nearest_mid_scale_in_both_orders():
    target = 26 / 4e-9
    settings = {band: 6 for band in range(64)}
    codes = {band: (1 / target - (300 - 3 * band) * 1e-12 + 9e-15) / -30e-15 for band in range(64)}
    inside = sorted((band for band in codes if 0 <= codes[band] <= 1023),
                    key=lambda band: abs(codes[band] - 511.5))
    best, other = inside[0], inside[1]
    assert loop.preset_codes(curves_part((best, other)), settings, target)["band"] == best
    assert loop.preset_codes(curves_part((other, best)), settings, target)["band"] == best
    with pytest.raises(loop.BenchError):
        loop.preset_codes(curves_part((0,)), settings, target)


def test_garbled_fit_parts_fail():
    for broken in ({}, {"curves": {}, "unit_ratio": 0.1}, {"curves": {"x": [1, 2]}, "unit_ratio": 0.1},
                   {"curves": {"40": [3e-10]}, "unit_ratio": 0.1},
                   {"curves": {"40": [3e-10, -3e-14]}}, {"curves": {"70": [3e-10, -3e-14]},
                                                         "unit_ratio": 0.1}):
        with pytest.raises(loop.BenchError):
            loop.band_curves(broken)
    for key in BLOCKS:
        partial = dict(BLOCKS)
        del partial[key]
        with pytest.raises(loop.BenchError):
            loop.assembled(None, curves_part(), partial)
    with pytest.raises(loop.BenchError):
        loop.assembled(None, curves_part(), dict(BLOCKS, balance="x"))


def test_assembled_fit_matches_the_parts():
    class Corner:
        name = "tt_test"
        workdir = Path(".")

    fit = loop.assembled(Corner, curves_part(), BLOCKS)
    assert fit.a[46] == pytest.approx(162e-12) and fit.b[47] == pytest.approx(-30e-15)
    assert fit.unit[46] == pytest.approx(3e-15)
    assert fit.a[0] == fit.a[46] and fit.a[63] == fit.a[47]
    assert fit.balance == -2.5e-12 and fit.start_cycles == 15 and fit.refbuf == 11e-12


def test_transistor_setup_carries_the_cell_and_lsb():
    preset = loop.preset_codes(curves_part(), {band: 6 for band in range(64)}, 26 / 4e-9)
    setup = loop.transistor_setup(preset, 40, fit=fitted())
    assert setup.prop_step_lsb == pytest.approx(0.6)
    assert setup.lsb_hz == pytest.approx(preset["lsb_hz"])
    assert setup.band == preset["band"] and setup.integrator == preset["integrator"]
    assert setup.transistor == loop.ALL_BLOCKS and setup.hold_restart and setup.track
    assert setup.preset_lock and setup.spine_switching and setup.control_word() >> 7 == 1
    assert not loopdeck.frozen_setup(setup).spine_switching
    assert loopdeck.balance_ps(setup) == pytest.approx(-2.5)
    assert loopdeck.balance_ps(loop.transistor_setup(preset, 40)) == 0.0


# ---------------------------------------------------------------------------
# Model on the transistor deck's frequency
# ---------------------------------------------------------------------------

def test_cell_on_frozen_run_centres_as_the_cell_off_one():
    preset = loop.preset_codes(curves_part(), {band: 6 for band in range(64)}, 26 / 4e-9)
    setup = loop.transistor_setup(preset, 36, fit=fitted())
    cell = 0.34
    advance = loopdeck.start_advance(setup)
    off = rows_from([-3.0 + 0.42 * k for k in range(7)])
    # the cell moves every FB edge up to the second by cell a period
    on = rows_from([-3.0 + 0.42 * k - cell * (advance + k - 1) for k in range(7)])
    centred, drift_on = loop.cell_on_calibrated(setup, on, cell)
    assert drift_on == pytest.approx(0.42 - cell)
    lsb = cell / loopdeck.lsb_edge_ps(setup)
    expected = loopdeck.calibrated(replace(setup, prop_step_lsb=lsb),
                                   *loopdeck.frozen_drift(off))
    assert centred.integrator == expected.integrator
    assert centred.ref_shift == pytest.approx(expected.ref_shift, abs=1e-18)
    assert centred.prop_step_lsb == pytest.approx(lsb)
    # a larger cell-on drift means a slower DCO: the code goes up, not down
    faster, _ = loop.cell_on_calibrated(setup, rows_from([-3.0 + 0.6 * k for k in range(7)]), cell)
    assert faster.integrator > centred.integrator
    broken = rows_from([-3.0 + 0.1 * k for k in range(7)])
    broken[5]["phase_ps"] = math.nan
    with pytest.raises(loopdeck.SimulationError):
        loop.cell_on_calibrated(setup, broken, cell)


def driven_rows(drift=0.135, cell=0.34, lsb=0.36, count=36):
    """Hold-run rows whose offset steps follow drift - cell * on - lsb * (fine - fine0)."""
    cells = [(k * 5 + k // 3) % 2 for k in range(count)]
    fines = [555 + ((k * 7) % 3 == 0) for k in range(count)]
    phases = [-2.5]
    for k in range(count - 1):
        phases.append(phases[-1] + drift - cell * cells[k] - lsb * (fines[k] - fines[0]))
    rows = rows_from(phases, fine=fines)
    for row, on in zip(rows, cells):
        row["prop"] = 6 * on
    return rows


def test_hold_oscillator_fits_the_driven_dco():
    drift, cell = loop.hold_oscillator(driven_rows(), 0.36)
    assert drift == pytest.approx(0.135) and cell == pytest.approx(0.34)
    # from row 1, whose fine code is one below row 0's: the drift at that code
    drift, cell = loop.hold_oscillator(driven_rows(drift=-0.2, cell=0.5), 0.36, start=1)
    assert drift == pytest.approx(-0.2 + 0.36) and cell == pytest.approx(0.5)
    # an LSB read twice as large leaves the carries in the fit
    assert loop.hold_oscillator(driven_rows(), 0.72)[0] != pytest.approx(0.135, abs=0.01)


def test_hold_oscillator_needs_both_cell_states_and_enough_cycles():
    rows = driven_rows()
    for row in rows:
        row["prop"] = 0
    with pytest.raises(loop.BenchError):
        loop.hold_oscillator(rows, 0.36)
    with pytest.raises(loop.BenchError):
        loop.hold_oscillator(driven_rows(count=4), 0.36)
    broken = driven_rows()
    broken[7]["phase_ps"] = math.nan
    with pytest.raises(loop.BenchError):
        loop.hold_oscillator(broken, 0.36)


def test_steady_offsets_keep_the_creep_and_replace_the_steady_drift():
    offsets = (0.0, -3e-16, -1e-16, -0.5e-16, -0.5e-16)
    steady = loop.steady_offsets(offsets, 0.02)
    assert steady[0] == 0.0
    assert steady[1:] == pytest.approx([value + 0.5e-16 - 0.02e-12 / 4e-9 for value in offsets[1:]])
    assert loop.steady_offsets(offsets, 0.0)[-1] == pytest.approx(0.0)


def test_model_cell_scaled_to_the_deck():
    fit = fitted()
    cell = 26 * fit.unit[40] * fit.bank_units(6) * 1e12
    scaled = loop.with_cell(fit, 40, 6, 0.9 * cell)
    assert 26 * scaled.unit[40] * scaled.bank_units(6) * 1e12 == pytest.approx(0.9 * cell)
    assert scaled.unit[41] == fit.unit[41] and scaled.b == fit.b
    assert loop.with_cell(fit, 40, 6, 2 * cell).unit[40] == pytest.approx(2 * fit.unit[40])


def test_model_frozen_drift_counts_fraction_and_half_cell():
    fit = fitted()
    drift = loop.model_frozen_drift(fit, 40, 6, 270 * 4096 + 1024)
    assert drift == pytest.approx(26 * (30e-15 * 0.25 + 3e-15 * 3) * 1e12)
    # held one code below the centre: a whole LSB more
    lower = loop.model_frozen_drift(fit, 40, 6, 269 * 4096 + 1024, centre=270 * 4096 + 1024)
    assert lower == pytest.approx(26 * (30e-15 * 1.25 + 3e-15 * 3) * 1e12)


def test_model_offsets_carry_the_creep_and_the_centring():
    frozen = rows_from([-3.0, -3.5, -3.2, -3.1, -3.05, -3.0])
    offsets = loop.model_offsets(frozen, 0.05, 10)
    excess = [-0.5 - 0.05, 0.3 - 0.05, 0.1 - 0.05, 0.05 - 0.05, 0.05 - 0.05]
    assert len(offsets) == 10 and offsets[0] == 0.0
    assert offsets[1:6] == pytest.approx([-value / 4000 for value in excess])
    assert offsets[6:] == pytest.approx([0.0] * 4)
    slow = loop.model_offsets(rows_from([0.0, 0.2, 0.4]), 0.0, 6)
    assert slow[1:] == pytest.approx([-0.2 / 4000] * 5)
    with pytest.raises(loop.BenchError):
        loop.model_offsets(rows_from([0.0]), 0.0, 6)
    broken = rows_from([0.0, math.nan, 0.4])
    with pytest.raises(loop.BenchError):
        loop.model_offsets(broken, 0.0, 6)


# ---------------------------------------------------------------------------
# Spine in the hold run
# ---------------------------------------------------------------------------

def timed_rows(count=40, first=2.4):
    rows = rows_from([0.0] * count)
    for row in rows:
        row["ref_ns"] = first + 4.0 * (row["cycle"] - 1)
    return rows


def test_gate_open_cycle_from_the_ref_edges():
    rows = timed_rows()
    assert loop.gate_open_cycle(rows, 2.9e-9) == 1
    assert loop.gate_open_cycle(rows, 6.41e-9) == 2
    assert loop.gate_open_cycle(rows, 13.0e-9) == 3
    with pytest.raises(loop.BenchError):
        loop.gate_open_cycle(rows, 1.0e-9)


def spine_edges(stop=164e-9, period=4e-9 / 26, opened=2.9e-9, delay=70e-12, dead=False):
    dco = np.arange(0.5e-9, stop, period)
    far = np.array([]) if dead else dco[dco >= opened] + delay
    far = far[far < stop]
    return {"dco": dco, "gate": np.array([opened + 10e-12]), "far_rise": far,
            "far_fall": far + 0.48 * period}


def test_spine_run_reads_the_far_end(tmp_path):
    setup = loop.transistor_setup(loop.preset_codes(curves_part(), {b: 6 for b in range(64)},
                                                    26 / 4e-9), 40)
    farend.write_edges(tmp_path / loopdeck.FAREND_EDGES, spine_edges())
    figures = loop.spine_run(tmp_path, timed_rows(), setup, 164e-9)
    assert figures["gate_open_cycle"] == 1
    assert figures["delay"] == pytest.approx(70e-12, abs=1e-15)
    assert figures["duty_pct"] == pytest.approx(48.0, abs=1e-6)
    assert figures["period_mean"] == pytest.approx(4e-9 / 26, rel=1e-9)
    assert figures["far_edges"] >= figures["dco_edges"] > 1000
    # read up to the end of the hold part only: a far end that dies after it is not seen
    edges = spine_edges(stop=240e-9)
    edges["far_rise"] = edges["far_rise"][edges["far_rise"] < 170e-9]
    edges["far_fall"] = edges["far_fall"][edges["far_fall"] < 170e-9]
    farend.write_edges(tmp_path / loopdeck.FAREND_EDGES, edges)
    held = loop.spine_run(tmp_path, timed_rows(), setup, 164e-9)
    assert held["dco_edges"] == figures["dco_edges"]
    assert held["period_rms"] == pytest.approx(figures["period_rms"], abs=1e-18)
    with pytest.raises(loop.BenchError):
        loop.spine_run(tmp_path, timed_rows(), setup, 240e-9)


def test_spine_run_fails_on_a_dead_far_end_or_no_file(tmp_path):
    setup = loop.transistor_setup(loop.preset_codes(curves_part(), {b: 6 for b in range(64)},
                                                    26 / 4e-9), 40)
    with pytest.raises(loop.BenchError):
        loop.spine_run(tmp_path, timed_rows(), setup, 164e-9)
    farend.write_edges(tmp_path / loopdeck.FAREND_EDGES, spine_edges(dead=True))
    with pytest.raises(loop.BenchError):
        loop.spine_run(tmp_path, timed_rows(), setup, 164e-9)
    closed = spine_edges()
    closed["gate"] = np.array([])
    farend.write_edges(tmp_path / loopdeck.FAREND_EDGES, closed)
    with pytest.raises(loop.BenchError):
        loop.spine_run(tmp_path, timed_rows(), setup, 164e-9)


def test_switching_power_and_its_window(tmp_path):
    (tmp_path / "switching_ma.txt").write_text("2.5 6.4 162.4\n")
    power, start, stop = loopdeck.switching_power(tmp_path, 0.7)
    assert power == pytest.approx(1.75e-3) and start == pytest.approx(6.4e-9)
    assert stop == pytest.approx(162.4e-9)
    (tmp_path / "switching_ma.txt").write_text("2.5\n")
    with pytest.raises(loopdeck.SimulationError):
        loopdeck.switching_power(tmp_path, 0.7)


def test_switching_deck_measures_after_the_gate_opens():
    preset = loop.preset_codes(curves_part(), {b: 6 for b in range(64)}, 26 / 4e-9)
    setup = loop.transistor_setup(preset, 40, fit=fitted())
    assert ".csparam switching=1" in loopdeck.run_text(setup)
    closed = loopdeck.run_text(replace(setup, gate_allow=False))
    assert ".csparam switching=0" in closed
    assert ".csparam switching=0" in loopdeck.run_text(loopdeck.frozen_setup(setup))
    lines = [line.strip() for line in deck_lines(setup)]
    start = lines.index("if switching = 1")
    inner = lines.index("end", lines.index("if switching_edges > 0", start))
    block = lines[start:lines.index("end", inner + 1)]
    assert "meas tran gate_open when v(gp)=$&threshold rise=1" in block
    assert "meas tran switching_current avg i(vdd) from=$&on_start to=$&on_stop" in block
    assert "meas tran on_stop when v(ref)=$&threshold rise=$&switching_edges" in block
    assert "wrdata %s %s" % (loopdeck.FAREND_WAVES, " ".join(farend.VECTORS)) in block
    outside = lines[:start] + lines[start + len(block):]
    assert not any("gate_open" in line or line.startswith("wrdata") for line in outside)
    assert "switching" not in "".join(deck_lines(loop.settling_setup(fitted(), 40, 0.3)))


def test_model_runs_take_turns_beside_the_step_run(monkeypatch, tmp_path):
    calls = []

    def simulate(folder, setup, corner):
        calls.append(Path(folder).name)
        return [{"cycle": 1}], 0.0, float(len(calls))

    monkeypatch.setattr(loopdeck, "simulate", simulate)

    class Corner:
        workdir = tmp_path

    runs = loop.loop_runs(Corner, {"hold": 1, "step": 2, "model_hold": 3, "model_step": 4},
                          chains=[("step", "model_hold", "model_step")])
    assert set(runs) == {"hold", "step", "model_hold", "model_step"}
    assert calls.index("step") < calls.index("model_hold") < calls.index("model_step")
    assert all(len(value) == 2 for value in runs.values())
