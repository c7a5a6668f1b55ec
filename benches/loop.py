#!/usr/bin/env python3
# ===========================================================================
# loop.py   closed loop at N = 26, fitted model and transistors
# ===========================================================================
import csv
import json
import math
import os
import pickle
import subprocess
import sys
import threading
import time
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

from mamspineclock import blockfit, dcofit, farend, loopdeck, measure, noise, rtl, spice
from mamspineclock import modelbench as model

N                   = 26
TRANSISTOR_RELTOL   = 1e-3
# ngspice would cut trtol to 1 for the XSPICE devices. At 1 the deck ran
# 25 % slower with the spine switching and drifted 0.05 ps a cycle from the
# same deck with the gate closed, at 7 the two agree within 0.02 ps.
XSPICE_TRTOL        = 7
ALL_BLOCKS          = {"refbuf", "dco", "divider", "bbpd", "spine"}

# settling run: transistor reference buffer and detector, behavioural DCO
# and divider, with the corner's own ring-noise estimate
SETTLE_BLOCKS       = {"refbuf", "bbpd"}
# lock at cycle 68, or 132 after one failed window, and 128 held cycles
SETTLE_CYCLES       = 260
SETTLE_ERROR_PS     = 10.0
SETTLE_NOISE_SEED   = 2601
LOCK_HOLD_CYCLES    = 128

# transistor runs, started in lock from the model's steady limit cycle
# The transistor DCO's frequency creeps for about three cycles after its
# start (8.9, 2.0 and 0.5 ps a cycle at ss), which pushed the ss hold run
# out of its limit cycle for eight cycles, so it runs two reference cycles
# at its preset codes before the first REF edge.
PRE_ROLL_CYCLES     = 2
PRE_RUN_CYCLES      = 6
# One transistor run holds the limit cycle for HOLD_CYCLES and then takes
# the reference phase step: REF edges from cycle STEP_CYCLE on come later
# by STEP_TIMES the peak-to-peak of the model's limit cycle at the corner,
# so that the response is the tracking gear's and not the limit cycle's.
# Four times gave runs of 19 to 25 equal decisions in a cycle-level model,
# against the integral boost at 24. The transistors crossed balance again
# 12.4 to 13.5 cycles after a step at cycle 4 at the three corners and
# 15.8 after the step at cycle 37 at tt, so the run ends 19 cycles after
# it.
HOLD_CYCLES         = 36
STEP_EDGE           = HOLD_CYCLES
STEP_CYCLE          = STEP_EDGE + 1
STEP_TIMES          = 3.0
RUN_CYCLES          = 56
# The model starts from the transistors' state three cycles before the
# step, and its own step comes at its fourth REF edge.
MODEL_STEP_EDGE     = 3
MODEL_STEP_CYCLE    = MODEL_STEP_EDGE + 1
STATE_CYCLE         = STEP_CYCLE - MODEL_STEP_EDGE + 1
MODEL_STEP_CYCLES   = 36
# model run from the calibrated codes whose limit cycle gives the start state
LEAD_CYCLES         = 120

# period added to the bands of the noise part that have no curve of their own
OUT_OF_REACH        = 1e-9

# settle criterion and limit-cycle window
LOCK_BAND_PS        = 0.5
TAIL_CYCLES         = 20
WINDOW_MINIMUM      = 12
LIMIT_CYCLE_PERIODS = 3

# model starts scanned for the transistors' state at the step: a 0.05 ps
# grid over +-1 ps round the model's own start, in runs that end at the step
SCAN_SPAN_PS        = 1.0
SCAN_STEP_PS        = 0.05
SCAN_CHAINS         = 3

# Figures under these floors count as the floor, so that a loop that
# barely moves gives a large finite error.
CROSSING_FLOOR      = 1.0
INTEGRATED_FLOOR_PS = 0.1
EXCURSION_FLOOR_LSB = 0.01

# A slice of the hold run keeps its cycle count from the environment, so
# that the CPU cost of a corner can be measured outside CI.
SLICE = os.environ.get("LOOP_SLICE_CYCLES")


class BenchError(RuntimeError):
    pass


class StepError(BenchError):
    """The step runs cannot be compared, so the agreement is not printed."""


# ---------------------------------------------------------------------------
# Fitted model, made in processes of their own
# ---------------------------------------------------------------------------

def part_main(part):
    """One part of the fit into PART/figures.json: the DCO curves or the block timing."""
    corner = spice.Corner.from_env()
    corner = replace(corner, workdir=corner.workdir / part)
    corner.workdir.mkdir(parents=True, exist_ok=True)
    cpu = blockfit.CpuLog()
    if part == "curves":
        fits, bank = model.band_curves(corner, cpu, N / loopdeck.REF_PERIOD)
        figures = {"curves": {str(band): [fit.a, fit.b] for band, fit in fits.items()},
                   "unit_ratio": bank["ratio"], "bit_weights": bank["bit_weights"],
                   "bank": {str(band): [item["unit"], item["error"]]
                            for band, item in bank["bands"].items()}}
    elif part == "blocks":
        _, divider, detector, refbuf = model.block_figures(corner, cpu)
        buffer = refbuf[min(refbuf)]
        figures = {"divider": divider["delay"], "start_cycles": divider["start_cycles"],
                   "balance": detector["balance"], "decision": detector["decision"],
                   "window": detector["window"], "refbuf": buffer["delay"],
                   "refbuf_duty": buffer["duty"]}
    elif part == "noise":
        # The ring's white frequency noise of the corner's jitter estimate,
        # which runs at 6.0 GHz as in the model bench, on the block timing
        # that the bench wrote beside this part's folder and the curves of
        # the bands that serve 6.0 GHz. The other bands are moved out of
        # reach, so that the estimate's band is one with a curve of its own.
        fit = blockfit.ModelFit.read_csv(corner.workdir.parent / "model_fit.csv")
        fits, bank = model.band_curves(corner, cpu, noise.CARRIER)
        a, b, unit = blockfit.band_tables(fits, bank["ratio"])
        a = [value if band in fits else value + OUT_OF_REACH for band, value in enumerate(a)]
        fit = replace(fit, a=a, b=b, unit=unit, unit_ratio=bank["ratio"],
                      weights=list(bank["bit_weights"]))
        result = noise.budget(corner, fit, model.logic_settings(), cpu)
        figures = {"noise_ps": result.white_fm() * 1e12, "pn_free_1mhz_dbc": result.free_at(1e6)}
    else:
        raise BenchError("no fit part %s" % part)
    (corner.workdir / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return 0


def run_part(corner, part, first=True):
    """Figures and CPU seconds of one fit part, run by this script in a child.

    The part runs many ngspice decks from a thread pool, and the child's
    wait4 usage counts them all and nothing else.
    """
    log = corner.workdir / ("%s.log" % part)
    with open(log, "w") as handle:
        process = subprocess.Popen([sys.executable, "-m", "benches.loop", "fit", part],
                                   cwd=spice.ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, MAMSPINECLOCK_FIRST=str(int(first))))
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError("the %s part of the fit failed, see %s" % (part, log))
    path = corner.workdir / part / "figures.json"
    try:
        figures = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError("%s: %s" % (path, error)) from None
    return figures, usage.ru_utime + usage.ru_stime


def number(figures, key):
    value = figures.get(key) if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError("fit figure %s missing or not a number" % key)
    return float(value)


def bank_weights(curves):
    """Bank bit weights (units) of the curves part."""
    weights = curves.get("bit_weights") if isinstance(curves, dict) else None
    if not isinstance(weights, list) or len(weights) != blockfit.BANK_BITS:
        raise BenchError("the fit has no bank bit weights")
    return [number({"weight": value}, "weight") for value in weights]


def bank_units(weights, setting):
    return sum(weight for bit, weight in enumerate(weights) if int(setting) >> bit & 1)


def band_curves(curves):
    """{band: BandFit} and the bank unit ratio of the curves part."""
    table = curves.get("curves") if isinstance(curves, dict) else None
    if not isinstance(table, dict) or not table:
        raise BenchError("the fit has no tuning curves")
    fits = {}
    for key, pair in table.items():
        if not key.isdigit() or not 0 <= int(key) < blockfit.BANDS:
            raise BenchError("the fit has a curve for band %r" % key)
        if not isinstance(pair, list) or len(pair) != 2:
            raise BenchError("the curve of band %s is garbled" % key)
        fits[int(key)] = dcofit.BandFit(number({"a": pair[0]}, "a"), number({"b": pair[1]}, "b"))
    return fits, number(curves, "unit_ratio")


def preset_codes(curves, settings, target):
    """Preset band, its bank setting, integrator, LSB and cell from the curves alone.

    Only bands with a curve of their own are candidates. The band whose
    code for the target, with the cell centred, lies nearest mid-scale is
    taken, and the integrator is that code, as the model's tracking runs
    place it.
    """
    fits, ratio = band_curves(curves)
    weights = bank_weights(curves)
    middle = (dcofit.FINE_CODES - 1) / 2
    best = None
    for band, fit in sorted(fits.items()):
        unit = ratio * abs(fit.b)
        code = (1 / target - fit.a + unit * bank_units(weights, settings[band]) / 2) / fit.b
        if 0 <= code <= dcofit.FINE_CODES - 1 and (best is None or abs(code - middle) < abs(best[1] - middle)):
            best = (band, code)
    if best is None:
        raise BenchError("no fitted band reaches %.6g Hz" % target)
    band, code = best
    return {"band": band, "setting": settings[band], "code": code,
            "integrator": min(loopdeck.INTEGRATOR_TOP,
                              max(0, round(code * (1 << loopdeck.FRACTION_BITS)))),
            "lsb_hz": abs(fits[band].b) * target ** 2,
            "cell_lsb": bank_units(weights, settings[band]) * ratio,
            "cell_units": bank_units(weights, settings[band]), "unit_s": ratio * abs(fits[band].b)}


def assembled(corner, curves, blocks):
    """ModelFit of the corner from both parts, as the model bench builds it."""
    fits, ratio = band_curves(curves)
    for key in ("divider", "start_cycles", "balance", "decision", "window", "refbuf",
                "refbuf_duty"):
        number(blocks, key)
    return model.assemble(corner, fits, {"ratio": ratio, "bit_weights": bank_weights(curves)},
                          {"delay": blocks["divider"], "start_cycles": int(blocks["start_cycles"])},
                          blocks, {0: {"delay": blocks["refbuf"], "duty": blocks["refbuf_duty"]}})


def centred(fit, band, setting, integrator, target):
    """Fit whose band is centred on target at the given integrator, cell toggling.

    Only the band's offset a moves, so that the model starts its step run
    from the very codes that the frozen pre-run gave the transistors. Its
    fine slope and bank unit, which set the step response, stay as fitted.
    """
    a = list(fit.a)
    a[band] = (1 / target - fit.b[band] * integrator / (1 << loopdeck.FRACTION_BITS)
               + fit.unit[band] * fit.bank_units(setting) / 2)
    return replace(fit, a=a)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def transistor_setup(preset, cycles, fit=None, **extra):
    """Whole transistor deck from the preset codes, loss-of-lock restart held.

    Lock is preset, so that the gate opens and the spine switches. The lock
    and loss-of-lock detection still run.
    """
    return loopdeck.LoopSetup(n=N, band=preset["band"], integrator=preset["integrator"], cell=0,
                              track=True, preset_lock=True, hold_restart=True, cycles=cycles,
                              transistor=set(ALL_BLOCKS), fit=fit, lsb_hz=preset["lsb_hz"],
                              phase_error_ps=0.0, prop_step_lsb=preset["cell_lsb"],
                              reltol=TRANSISTOR_RELTOL, xspice_trtol=XSPICE_TRTOL,
                              pre_roll=PRE_ROLL_CYCLES, **extra)


def settling_setup(fit, band, noise_ps):
    """Settling run: the transistor reference buffer and detector, the DCO
    and divider behavioural, started SETTLE_ERROR_PS from balance, with the
    ring's white frequency noise of noise_ps a reference cycle."""
    base = model.settling_setup(replace(fit, noise=noise_ps * 1e-12), N, SETTLE_ERROR_PS,
                                SETTLE_CYCLES, noise=True, seed=SETTLE_NOISE_SEED, band=band)
    items = {item.name: getattr(base, item.name) for item in fields(base)}
    items.update(transistor=set(SETTLE_BLOCKS), max_step=None, logic_delay=None,
                 reltol=TRANSISTOR_RELTOL, xspice_trtol=XSPICE_TRTOL)
    return loopdeck.LoopSetup(**items)


def concurrently(tasks):
    """Run {name: callable} in threads and return {name: result}."""
    results, errors = {}, {}

    def work(name, task):
        try:
            results[name] = task()
        except Exception as error:  # noqa: BLE001
            errors[name] = error

    threads = [threading.Thread(target=work, args=item) for item in tasks.items()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise BenchError("; ".join("%s: %s" % item for item in sorted(errors.items())))
    return results


def loop_runs(corner, jobs, chains=(), first=True):
    """Run {name: setup}, each in its own folder: {name: (rows, CPU s)}.

    The runs named in one chain go one after another in one thread, and the
    rest side by side. Each CPU figure is the wait4 usage of that run's own
    ngspice process. The runs of the bench's chain ask for a core before
    other benches' runs (spice.core_slot); the settling run does not.
    """
    def run(name):
        with spice.first_runs(first):
            return loopdeck.simulate(corner.workdir / name, jobs[name], corner)[::2]

    chained = {name for chain in chains for name in chain}
    tasks = {name: (lambda name=name: {name: run(name)}) for name in jobs if name not in chained}
    for chain in chains:
        tasks[chain[0]] = lambda chain=chain: {name: run(name) for name in chain}
    results = {}
    for group in concurrently(tasks).values():
        results.update(group)
    return results


def simulated_ns(setup):
    return setup.stop_time * 1e9


# ---------------------------------------------------------------------------
# Lock as the logic reports it
# ---------------------------------------------------------------------------

def lock_verdict(rows, hold=LOCK_HOLD_CYCLES):
    """Lock of a run from the logic's own lock and loss-of-lock outputs.

    Locked means that lock rose once and stayed asserted to the end of the
    run, for at least hold cycles, with no loss-of-lock event and no
    cal_fail anywhere in the run.
    """
    if not rows:
        raise BenchError("empty cycle log")
    for key in ("lock", "lol", "cal_fail", "late", "cycle"):
        if any(key not in row for row in rows):
            raise BenchError("cycle log has no %s column" % key)
    locks = [int(row["lock"]) for row in rows]
    if any(value not in (0, 1) for value in locks):
        raise BenchError("lock is not 0 or 1 in the cycle log")
    rises = [k for k in range(len(locks)) if locks[k] and (k == 0 or not locks[k - 1])]
    drops = [k for k in range(1, len(locks)) if locks[k - 1] and not locks[k]]
    events = [int(row["cycle"]) for row in rows if int(row["lol"])]
    decisions = [int(row["late"]) for row in rows]
    figures = {"lock_cycle": int(rows[rises[0]]["cycle"]) if rises else None,
               "lock_drops": len(drops), "lol_cycles": events, "lol_events": len(events),
               "cal_fail": max(int(row["cal_fail"]) for row in rows),
               "held_cycles": len(locks) - rises[-1] if rises and locks[-1] else 0,
               "longest_run": measure.longest_run(decisions),
               "longest_run_locked": measure.longest_run(decisions[rises[0]:]) if rises else 0,
               "raises": measure.rises(row["raised"] for row in rows)}
    figures["locked"] = int(len(rises) == 1 and not drops and not events
                            and not figures["cal_fail"] and figures["held_cycles"] >= hold)
    return figures


# ---------------------------------------------------------------------------
# Settling and limit cycle from the phase
# ---------------------------------------------------------------------------

def phase_series(rows):
    series = [row["phase_ps"] for row in rows]
    missing = [int(row["cycle"]) for row in rows if not math.isfinite(row["phase_ps"])]
    if missing:
        raise BenchError("no FB edge measured in cycles %s" % missing[:5])
    return series


def cell_on_calibrated(setup, rows_on, cell_ps):
    """Setup centred from a frozen run at its code with the cell held on.

    With the cell on, the drift a cycle is the cell-off drift less the
    cell's edge step cell_ps, and the second FB edge is earlier by that
    step over the FB periods up to it, so both are taken back to the cell
    off before loopdeck.calibrated centres the toggling cell. Returns the
    setup and the cell-on drift.
    """
    drift_on, second_on = loopdeck.frozen_drift(rows_on)
    setup = replace(setup, prop_step_lsb=cell_ps / loopdeck.lsb_edge_ps(setup))
    return (loopdeck.calibrated(setup, drift_on + cell_ps,
                                second_on + cell_ps * loopdeck.start_advance(setup)), drift_on)


def with_cell(fit, band, setting, cell_ps):
    """Fit whose cell at the band's setting moves the edge cell_ps a cycle."""
    fitted = N * fit.unit[band] * fit.bank_units(setting) * 1e12
    if not fitted > 0:
        raise BenchError("the fit's cell at band %d is empty" % band)
    unit = list(fit.unit)
    unit[band] *= cell_ps / fitted
    return replace(fit, unit=unit)


def model_frozen_drift(fit, band, setting, integrator, centre=None):
    """Drift a cycle (ps) of the model held at integrator with the cell off.

    The held loop applies the integrator's whole part and no bank code, so
    the model runs slower than its centre (the integrator centre, by
    default the held one, with half the cell) by the fraction and half the
    cell.
    """
    centre = integrator if centre is None else centre
    held = fit.period(band, integrator >> loopdeck.FRACTION_BITS, 0)
    middle = fit.period(band, centre / (1 << loopdeck.FRACTION_BITS), fit.bank_units(setting) / 2)
    return N * (held - middle) * 1e12


def model_offsets(rows_frozen, model_drift, count):
    """Frequency offsets that give the model the transistor deck's frequency.

    rows_frozen is the frozen run of the transistor deck at the calibrated
    codes. Its drift in each cycle less the model's drift at the same codes
    is the deck's start-up creep and its centring error, and the last one
    holds on. Offset k acts from REF edge k - 1 to REF edge k, and the
    first FB edge is placed by the start match instead.
    """
    phases = phase_series(rows_frozen)
    if len(phases) < 2:
        raise BenchError("the frozen run is too short for the model's offsets")
    excess = [b - a - model_drift for a, b in zip(phases, phases[1:])]
    excess += [excess[-1]] * max(0, count - 1 - len(excess))
    return tuple([0.0] + [-value * 1e-12 / loopdeck.REF_PERIOD for value in excess[:count - 1]])


def hold_oscillator(rows, lsb_ps, start=0):
    """Drift a cycle with the cell off and the cell's edge step (ps), in lock.

    Each cycle's FB offset step is taken as e - C cell - L (fine - f0),
    with the codes that the logic applied after that cycle's REF edge, f0
    the first row's fine code and L the fitted fine LSB as an edge step,
    and e and C are the least-squares fit over the rows from start on.
    This is the transistor DCO as the loop drove it, toggling cell and
    sigma-delta carries included.
    """
    error = phase_series(rows)[start:]
    cells = [float(int(row["prop"]) > 0) for row in rows[start:]]
    fines = [int(row["fine"]) - int(rows[start]["fine"]) for row in rows[start:]]
    steps = [b - a + lsb_ps * fine for a, b, fine in zip(error, error[1:], fines)]
    cells = cells[:len(steps)]
    if len(steps) < 4 or min(cells) == max(cells):
        raise BenchError("the hold run has too few cycles, or one cell state, to fit its DCO")
    design = np.column_stack([np.ones(len(steps)), -np.array(cells)])
    (drift, cell), *_ = np.linalg.lstsq(design, np.array(steps), rcond=None)
    return float(drift), float(cell)


def steady_offsets(offsets, steady_ps):
    """Model offsets whose start-up creep stays and whose last value is steady_ps.

    The offsets of model_offsets hold the frozen run's last excess on; the
    hold run's own fit replaces it, so that the model's cell-off drift is
    the transistors' in lock.
    """
    last = offsets[-1]
    return tuple([offsets[0]] + [value - last - steady_ps * 1e-12 / loopdeck.REF_PERIOD
                                 for value in offsets[1:]])


def balance_cycle(rows, balance_ps=0.0):
    """First cycle at which the phase reaches the balance from its start side.

    With ring noise on, the phase wanders by a few ps in lock, so this
    crossing stands for the settle cycle of the noisy settling run.
    """
    error = [value - balance_ps for value in phase_series(rows)]
    side = math.copysign(1.0, error[0])
    for row, value in zip(rows, error):
        if value * side <= 0:
            return int(row["cycle"])
    return None


def limit_cycle_periods(decisions):
    """Whole periods of a bang-bang limit cycle: two decision changes each."""
    changes = sum(1 for a, b in zip(decisions, decisions[1:]) if a != b)
    return changes // 2


def settle_figures(rows):
    """Settle cycle and the limit cycle after it.

    Settled means inside the envelope of the last cycles, widened by half
    its own size, so that the window that follows holds no settling ramp.
    The limit cycle counts only over at least LIMIT_CYCLE_PERIODS periods.
    """
    error = phase_series(rows)
    decisions = [int(row["late"]) for row in rows]
    if any(int(row["late"]) == int(row["early"]) for row in rows[2:]):
        raise BenchError("detector gave no decision in some cycle")
    tail = error[-TAIL_CYCLES:]
    centre = (max(tail) + min(tail)) / 2
    band = max(LOCK_BAND_PS, 0.75 * (max(tail) - min(tail)))
    settle = measure.settle_index([e - centre for e in error], band)
    figures = {"lock_centre_ps": centre, "longest_run": measure.longest_run(decisions),
               "settle_cycle": rows[settle]["cycle"] if settle is not None else None}
    if settle is None:
        return figures, None
    try:
        start, stop = measure.limit_cycle_window(len(error), settle, minimum=WINDOW_MINIMUM)
    except ValueError:
        return figures, None
    figures.update(window_start=rows[start]["cycle"], window_stop=rows[stop - 1]["cycle"],
                   longest_run_window=measure.longest_run(decisions[start:stop]),
                   periods=limit_cycle_periods(decisions[start:stop]))
    if figures["periods"] < LIMIT_CYCLE_PERIODS:
        return figures, None
    figures["period_cycles"], figures["period_longest"] = measure.limit_cycle_period(decisions[start:stop])
    figures["dj_pp_ps"] = measure.limit_cycle_pp(error, start, stop)
    return figures, (start, stop)


def hold_figures(rows):
    """Count, correction sign and limit cycle of the transistor hold run.

    The count is right when every REF cycle has its FB edge and the offset
    never moves by half a DCO period from one cycle to the next. The
    correction has the right sign when the offset grows less after a late
    decision than after an early one, two cycles on, which is the loop's
    latency.
    """
    error = phase_series(rows)
    decisions = [int(row["late"]) for row in rows]
    period_ps = loopdeck.REF_PERIOD / N * 1e12
    steps = [b - a for a, b in zip(error, error[1:])]
    after_late = [steps[k + 1] for k in range(len(steps) - 1) if decisions[k] == 1]
    after_early = [steps[k + 1] for k in range(len(steps) - 1) if decisions[k] == 0]
    figures, window = settle_figures(rows)
    figures.update(count_ok=int(max(abs(step) for step in steps) < period_ps / 2),
                   max_offset_ps=max(abs(e) for e in error), sign_ok=0,
                   lol_events=sum(int(row["lol"]) for row in rows),
                   raises=measure.rises(row["raised"] for row in rows),
                   cal_fail=max(int(row["cal_fail"]) for row in rows))
    if after_late and after_early:
        figures.update(step_after_late_ps=sum(after_late) / len(after_late),
                       step_after_early_ps=sum(after_early) / len(after_early))
        figures["sign_ok"] = int(figures["step_after_late_ps"] < figures["step_after_early_ps"])
    return figures, window


# ---------------------------------------------------------------------------
# Spine in the hold run
# ---------------------------------------------------------------------------

def gate_open_cycle(rows, opened):
    """REF cycle in which the gate opened: the last logged REF edge before it."""
    before = [int(row["cycle"]) for row in rows if row["ref_ns"] * 1e-9 <= opened]
    if not before:
        raise BenchError("the gate opened at %.4g s, before the first REF edge" % opened)
    return max(before)


def hold_stop(setup, cycles=HOLD_CYCLES):
    """End (s) of the part of a run that a run of cycles REF edges would hold."""
    return replace(setup, cycles=cycles).stop_time


def edges_before(edges, stop):
    """Far-end edges of each kind before stop (s)."""
    return {name: values[values < stop] for name, values in edges.items()}


def spine_run(folder, rows, setup, stop):
    """Far-end clock and switching check of a run with the spine on, up to stop (s)."""
    try:
        edges = edges_before(farend.read_edges(Path(folder) / loopdeck.FAREND_EDGES), stop)
        figures = farend.spine_figures(edges, stop, loopdeck.REF_PERIOD / setup.n)
    except farend.FarEndError as error:
        raise BenchError("%s: %s" % (folder, error)) from None
    figures["gate_open_cycle"] = gate_open_cycle(rows, figures["gate_open"])
    return figures


# ---------------------------------------------------------------------------
# Start from the model's limit cycle, and the reference phase step
# ---------------------------------------------------------------------------

def steady_state(rows):
    """State of the model's steady limit cycle that both loops start from.

    It is taken at the last row of the limit-cycle window where the
    decision turns from early to late: the integrator, sigma-delta and cell
    after that row's REF edge, and that edge's offset from balance, which
    gives the decision that the state goes on with.
    """
    figures, window = settle_figures(rows)
    if window is None:
        raise BenchError("the model run from the calibrated codes shows no limit cycle of %d "
                         "periods" % LIMIT_CYCLE_PERIODS)
    start, stop = window
    turns = [k for k in range(start + 1, stop)
             if int(rows[k]["late"]) == 1 and int(rows[k - 1]["late"]) == 0]
    if not turns:
        raise BenchError("the model's limit cycle never turns from early to late")
    row = rows[turns[-1]]
    for key in ("integrator", "sigma", "prop"):
        if key not in row:
            raise BenchError("the model run logged no %s" % key)
    return {"cycle": int(row["cycle"]), "integrator": int(row["integrator"]),
            "sigma": int(row["sigma"]), "cell": int(int(row["prop"]) > 0),
            "phase_ps": phase_series([row])[0], "lock_centre_ps": figures["lock_centre_ps"]}


def restarted(setup, state):
    """Setup preset to a limit-cycle state, its REF moved to the state's offset.

    calibrated() placed the second FB edge phase_error_ps from balance at
    the setup's whole code with the cell off. The preset state's whole code
    and cell move that edge, over the divider's start count and one FB
    period, as there, and its offset is the state's.
    """
    advance = loopdeck.start_advance(setup)
    whole = (state["integrator"] >> loopdeck.FRACTION_BITS) - (setup.integrator >> loopdeck.FRACTION_BITS)
    codes = whole + state["cell"] * setup.prop_step_lsb
    moved = -codes * loopdeck.lsb_edge_ps(setup) * advance
    shift = (moved - (state["phase_ps"] - setup.phase_error_ps)) * 1e-12
    return replace(setup, integrator=state["integrator"], sigma=state["sigma"], cell=state["cell"],
                   phase_error_ps=state["phase_ps"], ref_shift=setup.ref_shift + shift)


def preset_state(setup, state):
    """Behavioural setup preset to a limit-cycle state: its reference follows the preset."""
    return replace(setup, integrator=state["integrator"], sigma=state["sigma"], cell=state["cell"],
                   phase_error_ps=state["phase_ps"])


def transistor_state(rows, balance_ps, cycle=STATE_CYCLE):
    """State of a transistor run after the REF edge of the given cycle.

    The integrator, sigma-delta and cell that the logic logged in that
    cycle, and the edge's offset from the detector's balance, so that the
    model preset to it goes on as the transistors did.
    """
    found = [row for row in rows if int(row["cycle"]) == cycle]
    if len(found) != 1:
        raise BenchError("the transistor run logged no single cycle %d" % cycle)
    row = found[0]
    for key in ("integrator", "sigma", "prop"):
        if key not in row:
            raise BenchError("the transistor run logged no %s" % key)
    return {"cycle": cycle, "integrator": int(row["integrator"]), "sigma": int(row["sigma"]),
            "cell": int(int(row["prop"]) > 0), "phase_ps": phase_series([row])[0] - balance_ps}


def stepped_setup(setup, step_ps, cycles=RUN_CYCLES, edge=STEP_EDGE):
    """Setup whose REF edges from index edge on come step_ps later.

    The transistor run holds the spine's power window to the hold part, so
    that power is read where the hold run read it.
    """
    stepped = replace(setup, cycles=cycles, ref_step_ps=step_ps, ref_step_edge=edge)
    if not setup.model:
        stepped = replace(stepped, switching_edges=edge)
    return stepped


def steady_model(setup, steady_ps):
    """Model setup whose frequency offset is the transistors' steady drift.

    The model starts from a state in the middle of the transistor run, past
    the deck's start-up creep, so every cycle carries the drift that the
    hold part's fit gave (offset 0 stands before the first REF edge, whose
    FB edge the start scan places).
    """
    value = -steady_ps * 1e-12 / loopdeck.REF_PERIOD
    return replace(setup, frequency_offsets=tuple([0.0] + [value] * (setup.cycles + 1)))


def step_size(pp_ps):
    """Reference phase step (ps) for a limit cycle of pp_ps peak-to-peak."""
    if not pp_ps > 0 or not math.isfinite(pp_ps):
        raise BenchError("no limit-cycle peak-to-peak to size the step from (%r)" % (pp_ps,))
    return STEP_TIMES * pp_ps


def run_limits():
    """Runs of equal decisions at which the logic boosts the integral and raises the gear."""
    try:
        boost = rtl.integer_parameter(rtl.read(rtl.PLL_LOGIC), "BOOST_RUN", rtl.PLL_LOGIC)
        raised = rtl.integer_parameter(rtl.read(rtl.GEAR_RAISE), "RAISE_RUN", rtl.GEAR_RAISE)
    except rtl.LogicError as error:
        raise BenchError(str(error)) from None
    return boost, raised


def step_in_deck(rows, step_ps, cycle=STEP_CYCLE):
    """Fall (ps) of the FB offset into the step's cycle, which the step must give.

    The limit cycle moves the offset by a cell step and the integrator's
    drift a cycle, well under half a step of three times its peak-to-peak,
    so a fall of less than half the step means that the REF edges did not
    move.
    """
    phases = phase_series(rows)
    cycles = [int(row["cycle"]) for row in rows]
    if cycle not in cycles or cycles.index(cycle) == 0:
        raise BenchError("the run holds no cycle %d after another" % cycle)
    index = cycles.index(cycle)
    fall = phases[index - 1] - phases[index]
    if not fall > step_ps / 2:
        raise BenchError("the offset falls %.3g ps into cycle %d, not half the %.3g ps step"
                         % (fall, cycle, step_ps))
    return fall


def decision_balance(rows):
    """The transistor detector's balance in the loop, from the runs' own decisions.

    The detector bench's balance point was 0.24 ps off the offset at which
    the loop's decisions turned at ss, which moved the crossing of the
    step run by a cycle, so the crossing is read against the decisions'
    own threshold: (balance ps, gap ps between the two kinds).
    """
    try:
        return measure.decision_threshold(phase_series(rows), [int(row["late"]) for row in rows])
    except ValueError as error:
        raise BenchError("detector balance from the decisions: %s" % error) from None


def step_figures(rows, balance_ps=0.0, cycle=STEP_CYCLE):
    """One loop's response to the reference phase step, from its step run alone.

    From the step's cycle on, the FB offset from the detector's balance is
    read at every cycle: the interpolated cycle at which it first crosses
    balance again, the offset summed from the step to that crossing (ps
    cycles), and the integrator's largest departure from its value before
    the step (fine LSB, signed). The longest run of equal decisions and
    the raises of the gear are counted over the whole run.
    """
    phases = phase_series(rows)
    cycles = [int(row["cycle"]) for row in rows]
    if cycles != list(range(cycles[0], cycles[0] + len(cycles))) or cycle not in cycles:
        raise BenchError("the step run's cycles do not run through cycle %d" % cycle)
    for key in ("integrator", "late", "raised"):
        if any(key not in row for row in rows):
            raise BenchError("the step run logged no %s" % key)
    start = cycles.index(cycle)
    try:
        crossing = measure.balance_crossing(phases, start, balance_ps)
        integrated = measure.integrated_phase(phases, start, crossing, balance_ps)
        excursion = measure.excursion([int(row["integrator"]) for row in rows], start,
                                      1 / (1 << loopdeck.FRACTION_BITS))
    except ValueError as error:
        raise StepError("step run: %s" % error) from None
    return {"step_cycle": cycle, "crossing_cycle": cycles[0] + crossing,
            "cycles_to_cross": crossing - start, "integrated_ps_cycles": integrated,
            "excursion_lsb": excursion, "offset_at_step_ps": phases[start] - balance_ps,
            "longest_run": measure.longest_run(int(row["late"]) for row in rows),
            "raises": measure.rises(int(row["raised"]) for row in rows)}


def tracking_response(figures, name, limits=None):
    """Refuse a step run whose response left the tracking gear."""
    boost, raised = limits or run_limits()
    if figures["raises"] or figures["longest_run"] >= min(boost, raised):
        raise BenchError("the %s step run reached a run of %d equal decisions and %d raises, "
                         "so the integral boost at %d or the raised gear worked the step"
                         % (name, figures["longest_run"], figures["raises"], boost))


def error_pct(model_value, transistor_value, floor):
    """Disagreement of a model figure with the transistors', in percent."""
    return abs(model_value - transistor_value) / max(abs(transistor_value), floor) * 100


def step_agreement(model, transistor):
    """Errors of the model's step response against the transistors' (percent).

    The cycles from the step to the crossing, the offset summed up to it
    and the integrator's excursion are compared, and the agreement is the
    worst of the three.
    """
    errors = {"crossing_error_pct": error_pct(model["cycles_to_cross"],
                                              transistor["cycles_to_cross"], CROSSING_FLOOR),
              "integrated_error_pct": error_pct(model["integrated_ps_cycles"],
                                                transistor["integrated_ps_cycles"],
                                                INTEGRATED_FLOOR_PS),
              "excursion_error_pct": error_pct(model["excursion_lsb"], transistor["excursion_lsb"],
                                               EXCURSION_FLOOR_LSB)}
    errors["error_pct"] = max(errors.values())
    return errors


def scan_starts(centre, span=SCAN_SPAN_PS, step=SCAN_STEP_PS):
    """Model starts on a grid of step over centre +- span (ps)."""
    count = int(round(span / step))
    return [centre + k * step for k in range(-count, count + 1)]


def before_state(rows, cycle=STATE_CYCLE):
    """Rows of a transistor run from the cycle before the model's start state.

    They line up with the model's own rows: the model's second row goes on
    from the state, as the transistors' row of that cycle does.
    """
    cycles = [int(row["cycle"]) for row in rows]
    if cycle - 1 not in cycles:
        raise BenchError("the transistor run holds no cycle %d" % (cycle - 1))
    return rows[cycles.index(cycle - 1):]


def matched_start(scans, rows_transistor, balance_ps, edge=MODEL_STEP_EDGE):
    """Model start whose state before the step is the transistors'.

    scans is a list of (start ps, rows) of model runs that take the step,
    and rows_transistor the transistors' rows lined up with them
    (before_state). A run matches when its decisions from its second row
    to the step's are the transistors', so that its integrator, sigma-delta
    and cell there are theirs. Of those, the one whose offset from balance in the
    step's row lies nearest the transistors' is taken, the lower start on a
    tie. No match raises StepError, so the agreement is not printed.
    """
    if len(rows_transistor) <= edge:
        raise BenchError("the transistor run ends before the step")
    wanted = [int(row["late"]) for row in rows_transistor[1:edge + 1]]
    phase = phase_series(rows_transistor[edge:edge + 1])[0] - balance_ps
    best = None
    for begin, rows in scans:
        if len(rows) <= edge:
            raise BenchError("a scanned model run ends before the step")
        if [int(row["late"]) for row in rows[1:edge + 1]] != wanted:
            continue
        distance = abs(phase_series(rows[edge:edge + 1])[0] - phase)
        if best is None or (distance, begin) < best:
            best = (distance, begin)
    if best is None:
        raise StepError("no model start of the %d scanned made the transistors' decisions %s "
                        "before the step" % (len(scans), wanted))
    return best[1], best[0]


def model_comparison(corner, model_start, rows, balance_ps, step_ps):
    """The model's step run from the transistors' state before the step.

    The model runs from start phases round the transistors' offset in the
    state's cycle through the step's, the start that makes the transistors'
    decisions there is taken, and it runs the step whole, which must reach
    the same decisions.
    """
    lined = before_state(rows)
    starts = scan_starts(model_start.phase_error_ps)
    scan_jobs = {"model_scan/%02d" % k: stepped_setup(replace(model_start, phase_error_ps=value),
                                                      step_ps, MODEL_STEP_EDGE + 2, MODEL_STEP_EDGE)
                 for k, value in enumerate(starts)}
    names = sorted(scan_jobs)
    scanned = loop_runs(corner, scan_jobs, chains=[tuple(names[k::SCAN_CHAINS])
                                                   for k in range(SCAN_CHAINS)])
    chosen, gap = matched_start([(scan_jobs[name].phase_error_ps, scanned[name][0])
                                 for name in names], lined, balance_ps)
    matched = replace(model_start, phase_error_ps=chosen)
    stepped = stepped_setup(matched, step_ps, MODEL_STEP_CYCLES, MODEL_STEP_EDGE)
    rows_model, cpu = loop_runs(corner, {"model_step": stepped})["model_step"]
    matched_start([(chosen, rows_model)], lined, balance_ps)
    return {"rows": rows_model, "start_ps": chosen, "gap_ps": gap, "scans": len(starts),
            "scan_cpu": sum(seconds for _, seconds in scanned.values()), "step_cpu": cpu}


def report_step(suffix, figures):
    for name in ("step_cycle", "crossing_cycle", "cycles_to_cross", "integrated_ps_cycles",
                 "excursion_lsb", "offset_at_step_ps", "longest_run", "raises"):
        spice.report("step_%s%s" % (name, suffix), figures[name])


def scratch_main(arguments):
    """Model comparison again on a bench folder, with the model's cell scaled."""
    import argparse
    parser = argparse.ArgumentParser(prog="benches.loop scratch")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cell-scale", type=float, default=1.0)
    options = parser.parse_args(arguments)
    path = options.folder / "loop_comparison.pickle"
    if not path.is_file():
        raise BenchError("no comparison saved in %s" % options.folder)
    with open(path, "rb") as handle:
        saved = pickle.load(handle)
    corner = replace(saved["corner"],
                     workdir=options.folder / ("scratch_cell_x%g" % options.cell_scale))
    corner.workdir.mkdir(parents=True, exist_ok=True)
    start = saved["model_start"]
    start = replace(start, fit=with_cell(start.fit, saved["band"], saved["setting"],
                                         saved["cell_ps"] * options.cell_scale))
    balance, _ = decision_balance(saved["rows"])
    transistor = step_figures(saved["rows"], balance)
    compared = model_comparison(corner, start, saved["rows"], balance, saved["step_ps"])
    behavioural = step_figures(compared["rows"], cycle=MODEL_STEP_CYCLE)
    report_step("", transistor)
    report_step("_model", behavioural)
    for name, value in step_agreement(behavioural, transistor).items():
        spice.report("step_%s" % name if name != "error_pct" else "model_step_error_pct", value)
    return 0


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def write_cycles(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "phase_error_ps", "late", "fine", "prop", "integrator",
                         "state", "lock", "lol"])
        for row in rows:
            writer.writerow([int(row["cycle"]), "%.4f" % row["phase_ps"], int(row["late"]),
                             int(row["fine"]), int(row["prop"]), int(row["integrator"]),
                             int(row["state"]), int(row["lock"]), int(row["lol"])])


def write_spine(path, figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value"])
        for name in ("gate_open_cycle", "gate_open", "far_edges", "dco_edges", "period_mean",
                     "period_rms", "period_pp", "duty_pct", "delay"):
            writer.writerow([name, "%.9g" % figures[name]])


def report_cpu(name, seconds, setup=None):
    spice.report("cpu_seconds_%s" % name, seconds)
    if setup is not None:
        spice.report("cpu_s_per_ns_%s" % name, seconds / simulated_ns(setup))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    began = time.monotonic()
    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    target = N / loopdeck.REF_PERIOD
    logic_power = loopdeck.logic_power()

    # DCO curves and preset codes
    curves, cpu_curves = run_part(corner, "curves")
    preset = preset_codes(curves, model.logic_settings(), target)
    band = preset["band"]
    hold = transistor_setup(preset, int(SLICE) if SLICE else HOLD_CYCLES)
    for name in ("band", "setting", "code", "integrator"):
        spice.report("preset_%s" % name, preset[name])
    spice.report("fine_lsb_mhz", preset["lsb_hz"] / 1e6)
    spice.report("cell_lsb", preset["cell_lsb"])
    spice.report("cell_edge_ps", preset["cell_units"] * preset["unit_s"] * N * 1e12)

    # frozen pre-run beside the block timing
    calibration = loopdeck.frozen_setup(hold, cycles=PRE_RUN_CYCLES)
    first = concurrently({"calibrate": lambda: loop_runs(corner, {"calibrate": calibration}),
                          "blocks": lambda: run_part(corner, "blocks")})
    rows, cpu = first["calibrate"]["calibrate"]
    blocks, cpu_blocks = first["blocks"]
    fit = assembled(corner, curves, blocks)
    fit.write_csv(corner.workdir / "model_fit.csv")
    report_cpu("fit_curves", cpu_curves)
    report_cpu("fit_blocks", cpu_blocks)
    spice.report("balance_ps", fit.balance * 1e12)
    spice.report("divider_ps", fit.divider * 1e12)
    spice.report("decision_ps", fit.decision * 1e12)

    # The ring-noise estimate and the settling run go on beside the rest.
    def settling():
        estimate, cpu_noise = run_part(corner, "noise", first=False)
        setup = settling_setup(fit, band, number(estimate, "noise_ps"))
        return estimate, cpu_noise, setup, loop_runs(corner, {"settle": setup}, first=False)["settle"]

    background, settle_errors = {}, []

    def settle_work():
        try:
            background["result"] = settling()
        except Exception as error:  # noqa: BLE001
            settle_errors.append(error)

    settle_thread = threading.Thread(target=settle_work)
    if not SLICE:
        settle_thread.start()

    drift, second = loopdeck.frozen_drift(rows)
    hold = loopdeck.calibrated(replace(hold, fit=fit), drift, second)
    report_cpu("calibrate", cpu, calibration)
    spice.report("calibration_drift_ps", drift)

    # A second frozen run at the corrected code, with the cell held on,
    # takes out the error of the fitted fine LSB in the first correction,
    # which left up to 0.6 LSB at tt. Near the centre the cell-on drift
    # is about minus half the cell, so the fitted cell sets the centre to
    # a few hundredths of an LSB. The hold run then measures the cell as
    # the loop drives it, for the model (section Loop bench 3.2).
    cell_ps = preset["cell_units"] * preset["unit_s"] * N * 1e12
    held_on = replace(loopdeck.frozen_setup(hold, cycles=PRE_RUN_CYCLES), cell=1)
    rows_on, cpu = loop_runs(corner, {"calibrate_cell": held_on})["calibrate_cell"]
    hold, drift_on = cell_on_calibrated(hold, rows_on, cell_ps)
    report_cpu("calibrate_cell", cpu, held_on)
    spice.report("calibration_drift_cell_on_ps", drift_on)
    spice.report("calibrated_integrator", hold.integrator)
    spice.report("calibration_lsb", (hold.integrator - preset["integrator"]) / (1 << loopdeck.FRACTION_BITS))

    # The model, centred on the calibrated codes and given the deck's
    # start-up creep from the cell-on frozen run, runs into its steady
    # limit cycle, and both loops start from a state of it.
    same = centred(fit, band, preset["setting"], hold.integrator, target)
    held_drift = (model_frozen_drift(same, band, preset["setting"], held_on.integrator, hold.integrator)
                  - cell_ps)
    offsets = model_offsets(rows_on, held_drift, LEAD_CYCLES + 2)
    lead = replace(model.settling_setup(same, N, 0.0, LEAD_CYCLES, band=band),
                   frequency_offsets=offsets)
    if lead.integrator != hold.integrator:
        raise BenchError("the model does not start from the calibrated codes")
    rows_lead, cpu_lead = loop_runs(corner, {"model_lead": lead})["model_lead"]
    write_cycles(corner.workdir / "loop_model_lead.csv", rows_lead)
    report_cpu("model_lead", cpu_lead)
    print("# model offsets from the frozen run, ps a cycle: %s"
          % " ".join("%.3f" % (-value * loopdeck.REF_PERIOD * 1e12) for value in offsets[1:PRE_RUN_CYCLES]))
    spice.report("centring_error_ps", -offsets[-1] * loopdeck.REF_PERIOD * 1e12)
    state = steady_state(rows_lead)
    for name in ("cycle", "integrator", "sigma", "cell", "phase_ps"):
        spice.report("state_%s" % name, state[name])
    lead_figures, lead_window = settle_figures(rows_lead)
    if lead_window is None:
        raise BenchError("the model run from the calibrated codes shows no limit cycle")
    spice.report("dj_pp_ps_model", lead_figures["dj_pp_ps"])
    spice.report("limit_cycle_period_model", lead_figures["period_cycles"])
    step_ps = step_size(lead_figures["dj_pp_ps"])
    spice.report("step_times", STEP_TIMES)
    spice.report("step_ps", step_ps)
    centre = hold.integrator
    hold = restarted(hold, state)

    # one transistor run: the limit cycle, then the reference phase step
    if SLICE:
        rows, cpu = loop_runs(corner, {"hold": hold})["hold"]
        report_cpu("hold", cpu, hold)
        return 0
    run = stepped_setup(hold, step_ps)
    rows, cpu = loop_runs(corner, {"hold_step": run})["hold_step"]
    report_cpu("hold_step", cpu, run)
    rows_hold = [row for row in rows if int(row["cycle"]) <= HOLD_CYCLES]
    write_cycles(corner.workdir / "loop_hold_step.csv", rows)
    spice.report("hold_cycles", HOLD_CYCLES)
    spice.report("run_cycles", RUN_CYCLES)
    spice.report("start_gap_ps", rows[1]["phase_ps"] - loopdeck.balance_ps(hold) - state["phase_ps"])

    # The model takes the DCO that the transistor loop drove before the
    # step, the cell's step and the cell-off drift fitted over those
    # cycles, so that the two loops differ in their loop alone.
    drift_off, cell_hold = hold_oscillator(rows_hold, loopdeck.lsb_edge_ps(hold), start=1)
    spice.report("hold_drift_cell_off_ps", drift_off)
    spice.report("hold_cell_edge_ps", cell_hold)
    driven = centred(with_cell(fit, band, preset["setting"], cell_hold), band, preset["setting"],
                     centre, target)
    fine = int(rows_hold[1]["fine"]) << loopdeck.FRACTION_BITS
    steady = drift_off - model_frozen_drift(driven, band, preset["setting"], fine, centre)
    spice.report("hold_centring_ps", steady)
    balance, gap = decision_balance(rows)
    spice.report("balance_ps_decisions", balance)
    spice.report("balance_gap_ps", gap)

    # The model starts from the transistors' state three cycles before the
    # step. Its first cycle runs from a start phase of its own, so a short
    # run finds its offset in its second row, the state's, and the start
    # moves by that gap before the scan.
    state_before = transistor_state(rows, balance)
    for name in ("integrator", "sigma", "cell", "phase_ps"):
        spice.report("step_state_%s" % name, state_before[name])
    model_start = steady_model(preset_state(replace(lead, fit=driven, cycles=MODEL_STEP_CYCLES),
                                            state_before), steady)
    rows_start, _ = loop_runs(corner, {"model_start": replace(model_start, cycles=4)})["model_start"]
    model_start = replace(model_start, phase_error_ps=model_start.phase_error_ps
                          - (phase_series(rows_start)[1] - state_before["phase_ps"]))
    # exact setups of the comparison, for scratch runs on the run folder
    with open(corner.workdir / "loop_comparison.pickle", "wb") as handle:
        pickle.dump({"corner": corner, "model_start": model_start, "rows": rows,
                     "balance_ps": balance, "step_ps": step_ps, "band": band,
                     "setting": preset["setting"], "cell_ps": cell_hold}, handle)

    # limit cycle before the step
    held, window = hold_figures(rows_hold)
    spice.report("count_ok", held["count_ok"])
    spice.report("sign_ok", held["sign_ok"])
    for name in ("step_after_late_ps", "step_after_early_ps"):
        if name in held:
            spice.report(name, held[name])
    for name in ("max_offset_ps", "lock_centre_ps", "longest_run", "lol_events", "cal_fail",
                 "raises"):
        spice.report("%s_hold" % name, held[name])
    spice.report("settle_cycle_hold", held["settle_cycle"] or len(rows_hold))
    for name in ("window_start", "window_stop", "longest_run_window", "periods"):
        if name in held:
            spice.report("%s_hold" % name, held[name])
    if window is not None:
        spice.report("dj_pp_ps", held["dj_pp_ps"])
        spice.report("limit_cycle_period", held["period_cycles"])
        spice.report("limit_cycle_period_longest", held["period_longest"])
    else:
        print("# hold part: no limit-cycle window of %d periods after settling" % LIMIT_CYCLE_PERIODS)

    # spine switching before the step, power and far-end clock
    spine = spine_run(corner.workdir / "hold_step", rows_hold, run, hold_stop(run))
    write_spine(corner.workdir / "loop_hold_spine.csv", spine)
    spice.report("lock_cycles_hold", sum(int(row["lock"]) for row in rows_hold))
    spice.report("gate_open_cycle", spine["gate_open_cycle"])
    spice.report("gate_open_ns", spine["gate_open"] * 1e9)
    spice.report("farend_edges", spine["far_edges"])
    spice.report("farend_dco_edges", spine["dco_edges"])
    power, start, stop = loopdeck.switching_power(corner.workdir / "hold_step", corner.vdd)
    if not stop < hold_stop(run):
        raise BenchError("the power window ends at %.4g s, after the hold part" % stop)
    spice.report("power_window_ns", (stop - start) * 1e9)
    spice.report("power_analog_mw", power * 1e3)
    # The logic's share is the flow's power at 250 MHz, recorded by the flow bench.
    spice.report("power_logic_mw", logic_power * 1e3)
    spice.report("power_mw", (power + logic_power) * 1e3)
    # A noiseless run, so the period spread is deterministic jitter
    spice.report("farend_period_mean_ps", spine["period_mean"] * 1e12)
    spice.report("farend_period_rms_ps", spine["period_rms"] * 1e12)
    spice.report("farend_period_pp_ps", spine["period_pp"] * 1e12)
    spice.report("farend_periods", spine["periods"])
    spice.report("farend_duty_pct", spine["duty_pct"])
    spice.report("farend_delay_ps", spine["delay"] * 1e12)

    # reference phase step, model against transistors
    after = [row for row in rows if int(row["cycle"]) >= STEP_CYCLE]
    spice.report("lol_events_step", sum(int(row["lol"]) for row in after))
    spice.report("raises_step", measure.rises(row["raised"] for row in rows))
    spice.report("step_ps_deck", step_in_deck(rows, step_ps))
    try:
        transistor = step_figures(rows, balance)
        report_step("", transistor)
        tracking_response(transistor, "transistor")
        compared = model_comparison(corner, model_start, rows, balance, step_ps)
        report_cpu("model_scan", compared["scan_cpu"])
        report_cpu("model_step", compared["step_cpu"])
        spice.report("scan_starts_model", compared["scans"])
        spice.report("start_ps_model", compared["start_ps"])
        spice.report("step_state_phase_gap_ps", compared["gap_ps"])
        write_cycles(corner.workdir / "loop_model_step.csv", compared["rows"])
        behavioural = step_figures(compared["rows"], cycle=MODEL_STEP_CYCLE)
        report_step("_model", behavioural)
        tracking_response(behavioural, "model")
        agreement = step_agreement(behavioural, transistor)
    except StepError as error:
        print("# no model_step_error_pct: %s" % error)
    else:
        for name in ("crossing_error_pct", "integrated_error_pct", "excursion_error_pct"):
            spice.report("step_%s" % name, agreement[name])
        spice.report("model_step_error_pct", agreement["error_pct"])

    # settling run, with the noise it took
    settle_thread.join()
    if settle_errors:
        raise BenchError("settling run: %s" % settle_errors[0])
    estimate, cpu_noise, settling_run, (rows_settle, cpu_settle) = background["result"]
    report_cpu("noise", cpu_noise)
    spice.report("pn_free_1mhz_dbc", number(estimate, "pn_free_1mhz_dbc"))
    write_cycles(corner.workdir / "loop_settle.csv", rows_settle)
    verdict = lock_verdict(rows_settle)
    for cycle in verdict["lol_cycles"]:
        print("# settling run: loss of lock at cycle %d" % cycle)
    spice.report("noise_seed_settle", SETTLE_NOISE_SEED)
    spice.report("noise_ps_settle", settling_run.noise_ps)
    spice.report("start_error_ps_settle", rows_settle[0]["phase_ps"] - fit.balance * 1e12)
    spice.report("settle_cycle_settle", balance_cycle(rows_settle, fit.balance * 1e12) or len(rows_settle))
    spice.report("lock_cycle_settle", verdict["lock_cycle"] or 0)
    spice.report("lock_held_cycles_settle", verdict["held_cycles"])
    spice.report("lol_events_settle", verdict["lol_events"])
    spice.report("lock_drops_settle", verdict["lock_drops"])
    spice.report("cal_fail_settle", verdict["cal_fail"])
    spice.report("longest_run_settle", verdict["longest_run"])
    spice.report("longest_run_locked_settle", verdict["longest_run_locked"])
    spice.report("raises_settle", verdict["raises"])
    spice.report("locked_settle", verdict["locked"])
    report_cpu("settle", cpu_settle, settling_run)
    spice.report("locked", int(verdict["locked"] and held["count_ok"] and held["sign_ok"]))
    spice.report("wall_minutes", (time.monotonic() - began) / 60)
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["fit"]:
            sys.exit(part_main(sys.argv[2]))
        sys.exit(scratch_main(sys.argv[2:]) if sys.argv[1:2] == ["scratch"] else main())
    except (spice.SimulationError, BenchError, dcofit.FitError, blockfit.CheckError,
            model.BenchError, noise.NoiseError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
