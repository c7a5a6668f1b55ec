#!/usr/bin/env python3
# ===========================================================================
# loop.py   closed loop at N = 26, fitted model and transistors
# ===========================================================================
import csv
import json
import math
import os
import subprocess
import sys
import threading
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blockfit  # noqa: E402
import loopdeck  # noqa: E402
import model  # noqa: E402
from mamspineclock import dcofit, farend, measure, spice  # noqa: E402

N                   = 26
TRANSISTOR_RELTOL   = 1e-3
# ngspice would cut trtol to 1 for the XSPICE devices. At 1 the deck ran
# 25 % slower with the spine switching and drifted 0.05 ps a cycle from the
# same deck with the gate closed, at 7 the two agree within 0.02 ps.
XSPICE_TRTOL        = 7
ALL_BLOCKS          = {"refbuf", "dco", "divider", "bbpd", "spine"}

# settling run on the fitted model, ring noise on
SETTLE_CYCLES       = 320
SETTLE_ERROR_PS     = 10.0
SETTLE_NOISE_SEED   = 2601
LOCK_HOLD_CYCLES    = 128

# transistor runs, started at the detector's balance
PRE_RUN_CYCLES      = 6
RAMP_CYCLES         = 6
HOLD_CYCLES         = 40
STEP_CYCLES         = 40
MODEL_STEP_CYCLES   = model.STEP_CYCLES
STEP_CYCLE          = model.STEP_CYCLE
STEP_LSB            = model.STEP_LSB
PRE_STEP_SKIP       = 2

# model step starts, scanned for the transistors' state at the step: a
# 0.05 ps grid over +-4 ps around the start match, in runs that end a few
# cycles after the offset arrives, three ngspice at a time
SCAN_SPAN_PS        = 4.0
SCAN_STEP_PS        = 0.05
SCAN_CYCLES         = STEP_CYCLE + 6
SCAN_CHAINS         = 3

# settle criterion and limit-cycle window
LOCK_BAND_PS        = 0.5
TAIL_CYCLES         = 20
WINDOW_MINIMUM      = 12
LIMIT_CYCLE_PERIODS = 3

# A correction under the phase resolution counts as that resolution, so
# that a loop which does not correct at all gives a large finite error.
CORRECTION_FLOOR_PS = 0.01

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
    else:
        raise BenchError("no fit part %s" % part)
    (corner.workdir / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return 0


def run_part(corner, part):
    """Figures and CPU seconds of one fit part, run by this script in a child.

    The part runs many ngspice decks from a thread pool, and the child's
    wait4 usage counts them all and nothing else.
    """
    log = corner.workdir / ("%s.log" % part)
    with open(log, "w") as handle:
        process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "fit", part],
                                   cwd=spice.ROOT, stdout=handle, stderr=subprocess.STDOUT)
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
                              reltol=TRANSISTOR_RELTOL, xspice_trtol=XSPICE_TRTOL, **extra)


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


def loop_runs(corner, jobs, chains=()):
    """Run {name: setup}, each in its own folder: {name: (rows, CPU s)}.

    The runs named in one chain go one after another in one thread, and the
    rest side by side. Each CPU figure is the wait4 usage of that run's own
    ngspice process.
    """
    def run(name):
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
               "longest_run_locked": measure.longest_run(decisions[rises[0]:]) if rises else 0}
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


def start_match(rows_transistor, centre_transistor, rows_model):
    """Phase error that starts the model step run where the transistors start.

    Both starts are taken from the centre of each loop's own limit cycle.
    rows_model is a model run from phase error 0, and its first offset less
    its centre is what that start gives.
    """
    model_start = phase_series(rows_model)[0] - settle_figures(rows_model)[0]["lock_centre_ps"]
    return phase_series(rows_transistor)[0] - centre_transistor - model_start


def step_state(rows):
    """Where the offset arrives: the row, the integrator there, and the
    decisions of that row and the one before, which set the cell in the
    first two cycles of the step window."""
    start = offset_row(rows)
    if start < 1:
        raise BenchError("the offset arrived in the first row, with no decision before it")
    return start, int(rows[start]["integrator"]), tuple(int(row["late"])
                                                        for row in rows[start - 1:start + 1])


def scan_starts(centre, span=SCAN_SPAN_PS, step=SCAN_STEP_PS):
    """Model starts on a grid of step over centre +- span (ps)."""
    count = int(round(span / step))
    return [centre + k * step for k in range(-count, count + 1)]


def matched_run(scans, rows_transistor, centre_transistor, centre_model):
    """Model step run whose state at the step is the transistors'.

    scans is a list of (start ps, rows) of model step runs. The response
    to the step depends on the loop's state when the offset arrives, so a
    run matches when the offset reaches it in the same cycle, with the same
    integrator and the same two decisions there. Of those, the one whose
    phase at that row, from its own limit-cycle centre, lies nearest the
    transistors' is taken, the lower start on a tie. Only rows up to the
    offset decide; the window after it is never looked at. No match raises
    StepError, so the agreement is not printed.
    """
    start, integrator, decisions = step_state(rows_transistor)
    phase = phase_series(rows_transistor)[start] - centre_transistor
    best = None
    for begin, rows in scans:
        row, held, made = step_state(rows)
        if (int(rows[row]["cycle"]), held, made) != (int(rows_transistor[start]["cycle"]),
                                                     integrator, decisions):
            continue
        distance = abs(phase_series(rows)[row] - centre_model - phase)
        if best is None or (distance, begin) < best[:2]:
            best = (distance, begin, rows)
    if best is None:
        raise StepError("no model start of the %d scanned reached the step with the transistors' "
                        "integrator %d and decisions %s" % (len(scans), integrator, decisions))
    return best[1], best[2], best[0]


def model_frozen_drift(fit, band, setting, integrator):
    """Drift a cycle (ps) of the model held at integrator with the cell off.

    The held loop applies the integrator's whole part and no bank code, so
    the model runs slower than its centre by the fraction and half the cell.
    """
    held = fit.period(band, integrator >> loopdeck.FRACTION_BITS, 0)
    centre = fit.period(band, integrator / (1 << loopdeck.FRACTION_BITS), fit.bank_units(setting) / 2)
    return N * (held - centre) * 1e12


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


def balance_cycle(rows):
    """First cycle at which the phase reaches the balance from its start side.

    With ring noise on, the phase wanders by a few ps in lock, so this
    crossing stands for the settle cycle of the noisy settling run.
    """
    error = phase_series(rows)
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


def spine_run(folder, rows, setup):
    """Far-end clock and switching check of a run with the spine on."""
    try:
        edges = farend.read_edges(Path(folder) / loopdeck.FAREND_EDGES)
        figures = farend.spine_figures(edges, setup.stop_time, loopdeck.REF_PERIOD / setup.n)
    except farend.FarEndError as error:
        raise BenchError("%s: %s" % (folder, error)) from None
    figures["gate_open_cycle"] = gate_open_cycle(rows, figures["gate_open"])
    return figures


# ---------------------------------------------------------------------------
# Response to the 2-LSB frequency step
# ---------------------------------------------------------------------------

def offset_row(rows, offset=STEP_LSB):
    """First row whose fine code carries the register offset.

    In tracking gear the fine code is the integrator's whole part, plus
    the sigma-delta carry (0 or 1), plus the offset, so the offset shows as
    fine less the whole part reaching offset.
    """
    for index, row in enumerate(rows):
        if int(row["fine"]) - (int(row["integrator"]) >> loopdeck.FRACTION_BITS) >= offset:
            return index
    raise BenchError("the fine-code offset never reached the fine code")


def ramp_per_cycle(low, high):
    """Open-loop drift a cycle of the offset, from frozen runs at code c and c + offset."""
    drift_low, _ = loopdeck.frozen_drift(low)
    drift_high, _ = loopdeck.frozen_drift(high)
    ramp = drift_high - drift_low
    if not ramp < 0:
        raise BenchError("a higher fine code did not make FB earlier (%.4f ps a cycle)" % ramp)
    return ramp


def model_ramp_per_cycle(fit, band, offset=STEP_LSB):
    """Open-loop drift a cycle of the offset on the behavioural DCO (ps)."""
    return N * offset * fit.b[band] * 1e12


def correction(rows, start, width, ramp):
    """Phase the loop wins back over width cycles from row start.

    The drift of the FB offset over the window less the open-loop drift of
    the step (ramp a cycle, signed) is what the loop corrected. A loop that
    does nothing gives zero, and a correction against the step is positive.
    """
    error = phase_series(rows)
    if width < 1 or start + width >= len(error):
        raise BenchError("step window of %d cycles from row %d does not fit %d rows"
                         % (width, start, len(error)))
    drift = error[start + width] - error[start]
    return {"drift_ps": drift, "open_loop_ps": ramp * width, "correction_ps": drift - ramp * width}


def step_error_pct(model_correction, transistor_correction):
    """Disagreement of the model's correction with the transistors', in percent."""
    reference = max(abs(transistor_correction), CORRECTION_FLOOR_PS)
    return abs(model_correction - transistor_correction) / reference * 100


def toggles_before(rows, start, skip=PRE_STEP_SKIP):
    """Decision changes between row skip and the row where the offset arrives."""
    decisions = [int(row["late"]) for row in rows[skip:start]]
    return sum(1 for a, b in zip(decisions, decisions[1:]) if a != b)


def step_figures(rows_model, rows_transistor, ramp_model, ramp_transistor):
    """Corrections of both runs over the same window after the offset.

    The window starts at the row whose code first carries the offset,
    which must be the same cycle in both runs, and ends with the
    transistor run. A loop whose decisions did not change before the
    offset was still slewing, its cell already off, and its response
    would say nothing about the cell, so both runs must have toggled.
    """
    start = offset_row(rows_transistor)
    if int(rows_model[offset_row(rows_model)]["cycle"]) != int(rows_transistor[start]["cycle"]):
        raise BenchError("the offset reached the model and the transistors in different cycles")
    for name, rows in (("transistor", rows_transistor), ("model", rows_model)):
        if toggles_before(rows, start) == 0:
            raise StepError("the %s run made one decision from cycle %d to the offset, "
                            "so it was not in lock at the step" % (name, PRE_STEP_SKIP + 1))
    width = len(rows_transistor) - 1 - start
    model_part = correction(rows_model, start, width, ramp_model)
    transistor_part = correction(rows_transistor, start, width, ramp_transistor)
    return {"window_start": int(rows_transistor[start]["cycle"]),
            "window_stop": int(rows_transistor[start + width]["cycle"]), "window_cycles": width,
            "ramp_ps_model": -model_part["open_loop_ps"],
            "ramp_ps": -transistor_part["open_loop_ps"],
            "drift_ps_model": model_part["drift_ps"], "drift_ps": transistor_part["drift_ps"],
            "correction_ps_model": model_part["correction_ps"],
            "correction_ps": transistor_part["correction_ps"],
            "error_pct": step_error_pct(model_part["correction_ps"],
                                        transistor_part["correction_ps"])}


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

    # frozen pre-run, beside the block timing and the two model runs
    def model_part():
        blocks, cpu_blocks = run_part(corner, "blocks")
        fit = assembled(corner, curves, blocks)
        fit.write_csv(corner.workdir / "model_fit.csv")
        jobs = {"model_settle": model.settling_setup(fit, N, SETTLE_ERROR_PS, SETTLE_CYCLES,
                                                     noise=True, seed=SETTLE_NOISE_SEED,
                                                     band=band)}
        if jobs["model_settle"].integrator != preset["integrator"]:
            raise BenchError("the model and the transistors start from different codes")
        return fit, cpu_blocks, jobs, ({} if SLICE else loop_runs(corner, jobs))

    calibration = loopdeck.frozen_setup(hold, cycles=PRE_RUN_CYCLES)
    first = concurrently({"calibrate": lambda: loop_runs(corner, {"calibrate": calibration}),
                          "model": model_part})
    rows, cpu = first["calibrate"]["calibrate"]
    fit, cpu_blocks, model_jobs, model_runs = first["model"]
    report_cpu("fit", cpu_curves + cpu_blocks)
    report_cpu("fit_curves", cpu_curves)
    report_cpu("fit_blocks", cpu_blocks)
    spice.report("balance_ps", fit.balance * 1e12)
    spice.report("divider_ps", fit.divider * 1e12)
    spice.report("decision_ps", fit.decision * 1e12)
    drift, second = loopdeck.frozen_drift(rows)
    hold = loopdeck.calibrated(replace(hold, fit=fit), drift, second)
    report_cpu("calibrate", cpu, calibration)
    spice.report("calibration_drift_ps", drift)

    # A second frozen run at the corrected code takes out the error of the
    # model's fine LSB in the first correction, which at ss left the hold
    # run slewing over a fifth of an LSB for 30 cycles.
    again = loopdeck.frozen_setup(hold, cycles=PRE_RUN_CYCLES)
    rows, cpu = loop_runs(corner, {"calibrate_again": again})["calibrate_again"]
    drift, second = loopdeck.frozen_drift(rows)
    hold = loopdeck.calibrated(hold, drift, second)
    report_cpu("calibrate_again", cpu, again)
    spice.report("calibration_drift_again_ps", drift)
    spice.report("start_integrator", hold.integrator)
    spice.report("calibration_lsb", (hold.integrator - preset["integrator"]) / (1 << loopdeck.FRACTION_BITS))

    # hold and step runs, and the frozen runs that give the step's ramp
    # The two short ramp runs take turns beside the hold and step runs, so
    # that three ngspice processes run at once and the hold run still ends last.
    step = replace(hold, cycles=STEP_CYCLES,
                   writes=[(STEP_CYCLE, loopdeck.OFFSET_ADDRESS, STEP_LSB & loopdeck.OFFSET_MASK)])
    jobs = {"hold": hold}
    if not SLICE:
        jobs.update(step=step, ramp_low=loopdeck.frozen_setup(hold, cycles=RAMP_CYCLES),
                    ramp_high=loopdeck.frozen_setup(hold, STEP_LSB, RAMP_CYCLES))
    runs = loop_runs(corner, jobs, chains=[] if SLICE else [("ramp_low", "ramp_high")])
    rows_hold, cpu_hold = runs["hold"]
    write_cycles(corner.workdir / "loop_hold.csv", rows_hold)
    report_cpu("hold", cpu_hold, hold)
    if SLICE:
        return 0
    for name in ("step", "ramp_low", "ramp_high"):
        report_cpu(name, runs[name][1], jobs[name])

    # settling run on the fitted model
    settling = model_jobs["model_settle"]
    rows_settle, cpu_settle = model_runs["model_settle"]
    write_cycles(corner.workdir / "loop_settle.csv", rows_settle)
    verdict = lock_verdict(rows_settle)
    for cycle in verdict["lol_cycles"]:
        print("# settling run: loss of lock at cycle %d" % cycle)
    spice.report("noise_seed_model", SETTLE_NOISE_SEED)
    spice.report("noise_ps_model", settling.noise_ps)
    spice.report("start_error_ps_model", rows_settle[0]["phase_ps"])
    spice.report("settle_cycle_model", balance_cycle(rows_settle) or len(rows_settle))
    spice.report("lock_cycle_model", verdict["lock_cycle"] or 0)
    spice.report("lock_held_cycles_model", verdict["held_cycles"])
    spice.report("lol_events_model", verdict["lol_events"])
    spice.report("lock_drops_model", verdict["lock_drops"])
    spice.report("cal_fail_model", verdict["cal_fail"])
    spice.report("longest_run_model", verdict["longest_run"])
    spice.report("longest_run_locked_model", verdict["longest_run_locked"])
    spice.report("locked_model", verdict["locked"])
    report_cpu("model_settle", cpu_settle)

    # transistor run started at balance
    held, window = hold_figures(rows_hold)
    spice.report("count_ok", held["count_ok"])
    spice.report("sign_ok", held["sign_ok"])
    for name in ("step_after_late_ps", "step_after_early_ps"):
        if name in held:
            spice.report(name, held[name])
    for name in ("max_offset_ps", "lock_centre_ps", "longest_run", "lol_events", "cal_fail"):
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
        print("# hold run: no limit-cycle window of %d periods after settling" % LIMIT_CYCLE_PERIODS)
    spice.report("locked", int(verdict["locked"] and held["count_ok"] and held["sign_ok"]))

    # spine switching in the hold run, power and far-end clock
    spine = spine_run(corner.workdir / "hold", rows_hold, hold)
    write_spine(corner.workdir / "loop_hold_spine.csv", spine)
    spice.report("lock_cycles_hold", sum(int(row["lock"]) for row in rows_hold))
    spice.report("gate_open_cycle", spine["gate_open_cycle"])
    spice.report("gate_open_ns", spine["gate_open"] * 1e9)
    spice.report("farend_edges", spine["far_edges"])
    spice.report("farend_dco_edges", spine["dco_edges"])
    power, start, stop = loopdeck.switching_power(corner.workdir / "hold", corner.vdd)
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

    # model hold and step runs from the transistors' codes, frequency and start
    rows_step, _ = runs["step"]
    same = centred(fit, band, preset["setting"], hold.integrator, target)
    held_drift = model_frozen_drift(same, band, preset["setting"], hold.integrator)
    offsets = model_offsets(runs["ramp_low"][0], held_drift, MODEL_STEP_CYCLES + 2)
    model_hold = replace(model.settling_setup(same, N, 0.0, HOLD_CYCLES, band=band),
                         frequency_offsets=offsets)
    if model_hold.integrator != hold.integrator:
        raise BenchError("the model does not start from the calibrated codes")
    rows_model_hold, cpu_model_hold = loop_runs(corner, {"model_hold": model_hold})["model_hold"]
    centre_model = settle_figures(rows_model_hold)[0]["lock_centre_ps"]
    error = start_match(rows_step, held["lock_centre_ps"], rows_model_hold)
    model_step = replace(model.step_setup(same, N, MODEL_STEP_CYCLES, band=band),
                         frequency_offsets=offsets)
    starts = scan_starts(error)
    scan_jobs = {"model_scan/%03d" % k: replace(model_step, phase_error_ps=value,
                                                 cycles=SCAN_CYCLES)
                 for k, value in enumerate(starts)}
    names = sorted(scan_jobs)
    scanned = loop_runs(corner, scan_jobs, chains=[tuple(names[k::SCAN_CHAINS])
                                                   for k in range(SCAN_CHAINS)])
    report_cpu("model_scan", sum(cpu for _, cpu in scanned.values()))
    spice.report("start_match_ps_model", error)
    spice.report("scan_starts_model", len(starts))
    print("# model offsets from the frozen run, ps a cycle: %s"
          % " ".join("%.3f" % (-value * loopdeck.REF_PERIOD * 1e12) for value in offsets[1:RAMP_CYCLES]))
    spice.report("centring_error_ps", -offsets[-1] * loopdeck.REF_PERIOD * 1e12)
    spice.report("start_ps_step", rows_step[0]["phase_ps"] - held["lock_centre_ps"])
    report_cpu("model_hold", cpu_model_hold)

    # frequency step, model against transistors
    write_cycles(corner.workdir / "loop_step.csv", rows_step)
    spice.report("lol_events_step", sum(int(row["lol"]) for row in rows_step))
    spice.report("longest_run_step", measure.longest_run([int(row["late"]) for row in rows_step]))
    spice.report("centring_drift_ps", loopdeck.frozen_drift(runs["ramp_low"][0])[0])
    spice.report("centring_drift_ps_model", held_drift)
    ramp = ramp_per_cycle(runs["ramp_low"][0], runs["ramp_high"][0])
    ramp_model = model_ramp_per_cycle(fit, band)
    spice.report("ramp_ps_per_cycle", -ramp)
    spice.report("ramp_ps_per_cycle_model", -ramp_model)
    try:
        if toggles_before(rows_step, offset_row(rows_step)) == 0:
            raise StepError("the transistor run made one decision from cycle %d to the offset, "
                            "so it was not in lock at the step" % (PRE_STEP_SKIP + 1))
        chosen, _, distance = matched_run(
            [(scan_jobs[name].phase_error_ps, scanned[name][0]) for name in names],
            rows_step, held["lock_centre_ps"], centre_model)
        spice.report("start_error_ps_model_step", chosen)
        spice.report("step_state_phase_gap_ps", distance)
        # the chosen start again, whole, which must reach the same state
        rows_model_step, cpu_model_step = loop_runs(corner, {"model_step": replace(
            model_step, phase_error_ps=chosen)})["model_step"]
        report_cpu("model_step", cpu_model_step)
        matched_run([(chosen, rows_model_step)], rows_step, held["lock_centre_ps"], centre_model)
        write_cycles(corner.workdir / "loop_model_step.csv", rows_model_step)
        spice.report("start_ps_model_step", rows_model_step[0]["phase_ps"] - centre_model)
        stepped = step_figures(rows_model_step, rows_step, ramp_model, ramp)
    except StepError as error:
        print("# no model_step_error_pct: %s" % error)
    else:
        for name in ("window_start", "window_stop", "window_cycles", "ramp_ps", "ramp_ps_model",
                     "drift_ps", "drift_ps_model", "correction_ps", "correction_ps_model"):
            spice.report("step_%s" % name, stepped[name])
        spice.report("model_step_error_pct", stepped["error_pct"])
    spice.report("wall_minutes", (time.monotonic() - began) / 60)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(part_main(sys.argv[2]) if sys.argv[1:2] == ["fit"] else main())
    except (spice.SimulationError, BenchError, dcofit.FitError, blockfit.CheckError,
            model.BenchError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
