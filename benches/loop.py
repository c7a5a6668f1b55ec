#!/usr/bin/env python3
# ===========================================================================
# loop.py   closed loop on transistors at N = 26
# ===========================================================================
import csv
import math
import os
import sys
import threading
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import dco as dco_bench  # noqa: E402
import loopdeck  # noqa: E402
from mamspineclock import dcofit, measure, spice  # noqa: E402

N               = 26
MODEL_CYCLES    = 60
HOLD_CYCLES     = 40
STEP_CYCLES     = 30
TRANSISTOR_RELTOL = 1e-3
START_ERROR_PS  = 10.0
SETTLE_LIMIT    = 30
STEP_CYCLE      = 10
STEP_LSB        = 2
RUN_LIMIT       = 16
LOCK_BAND_PS    = 0.5
TAIL_CYCLES     = 20
WINDOW_MINIMUM  = 12
PRESET_SPAN     = 64
PRESET_CYCLES   = 16
PRESET_SETTLE   = 2
ALL_BLOCKS      = {"refbuf", "dco", "divider", "bbpd", "spine"}

# A slice of the transistor run keeps its cycle count from the environment,
# so that the CPU cost of a corner can be measured outside CI.
SLICE = os.environ.get("LOOP_SLICE_CYCLES")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Preset codes from the DCO at this corner
# ---------------------------------------------------------------------------

def dco_frequency(corner, name, runs, cycles):
    """Frequency of each (band, fine, prop) run of the dco bench's deck."""
    dco_bench.simulate(corner, name, [runs], PRESET_SETTLE + cycles)
    return {run: dco_bench.measure_run(corner, run, PRESET_SETTLE, cycles)[0] for run in runs}


def preset_codes(corner, target):
    """Band by binary search at mid-scale, then the fine code with fraction.

    The fine code is set where the mean of the prop = 0 and prop = 1
    frequencies meets the target, so that the toggling cell centres on it.
    """
    low, high = 0, dco_bench.BANDS - 1
    while low < high:
        band = (low + high) // 2
        f = dco_frequency(corner, "band_%02d" % band, [(band, 256, 0)], 4)[(band, 256, 0)]
        if f < target:
            low = band + 1
        else:
            high = band
    candidates = [band for band in (low - 1, low) if 0 <= band < dco_bench.BANDS]
    probes = dco_frequency(corner, "band_pick", [(band, 256, 0) for band in candidates], 4)
    band = min(candidates, key=lambda b: abs(probes[(b, 256, 0)] - target))

    codes = (256 - PRESET_SPAN, 256, 256 + PRESET_SPAN)
    runs = [(band, code, prop) for code in codes for prop in (0, 1)]
    found = dco_frequency(corner, "fine", runs, PRESET_CYCLES)
    means = [(found[(band, code, 0)] + found[(band, code, 1)]) / 2 for code in codes]
    fit = dcofit.fit_band(codes, means)
    code = fit.code(target)
    if not 0 <= code <= 511:
        raise BenchError("band %d needs fine code %.1f for %.4g Hz" % (band, code, target))
    step = found[(band, 256, 1)] - found[(band, 256, 0)]
    return band, code, fit.lsb(target), step, found[(band, 256, 0)]


# ---------------------------------------------------------------------------
# Loop runs
# ---------------------------------------------------------------------------

def transistor_setup(band, code, lsb, prop_step, cycles, **extra):
    return loopdeck.LoopSetup(n=N, band=band, integrator=int(round(code * 256)), cell=0,
                              track=True, hold_restart=True, cycles=cycles,
                              transistor=set(ALL_BLOCKS), lsb_hz=lsb, phase_error_ps=0.0,
                              prop_step_lsb=prop_step / lsb, reltol=TRANSISTOR_RELTOL, **extra)


def model_setup(band, lsb, prop_step, f_mid, target):
    """Behavioural DCO and divider fitted to this corner's DCO runs.

    The model's f_center is placed so that the preset band at mid-scale
    gives the measured frequency, and its LSB and cell step are those
    measured at the target. The detector is behavioural too, so that the
    start error is counted from its balance point: a transistor detector
    fed by a bridged FB balanced 13 ps away from the measured offset.
    """
    spacing = loopdeck.DcoFit().band_step
    centre = f_mid - (band - 32) * spacing
    scale = (centre / target) ** 2
    fit = loopdeck.DcoFit(f_center=centre, band_step=spacing, lsb=lsb * scale,
                          prop_step=prop_step * scale)
    return loopdeck.LoopSetup(n=N, band=band, cell=0, track=True, hold_restart=True,
                              cycles=MODEL_CYCLES, transistor=set(), fit=fit,
                              phase_error_ps=START_ERROR_PS, calibrate=True, lsb_hz=lsb,
                              prop_step_lsb=prop_step / lsb)


def run_pair(corner, pair):
    results, errors = {}, {}

    def work(name, setup):
        try:
            results[name] = loopdeck.run(corner.workdir / name, setup, corner)
        except Exception as error:  # noqa: BLE001
            errors[name] = error

    threads = [threading.Thread(target=work, args=item) for item in pair.items()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise BenchError("; ".join("%s: %s" % item for item in errors.items()))
    return results


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------

def phase_series(rows):
    series = [row["phase_ps"] for row in rows]
    missing = [row["cycle"] for row in rows if not math.isfinite(row["phase_ps"])]
    if missing:
        raise BenchError("no FB edge measured in cycles %s" % missing[:5])
    return series


def lock_figures(rows):
    """Settle cycle, limit cycle and the lock verdict of the settling run."""
    error = phase_series(rows)
    decisions = [int(row["late"]) for row in rows]
    if any(int(row["late"]) == int(row["early"]) for row in rows[2:]):
        raise BenchError("detector gave no decision in some cycle")
    # Settled means inside the envelope of the last cycles, widened by half
    # its own size, so the window that follows holds no settling ramp.
    tail = error[-TAIL_CYCLES:]
    centre = (max(tail) + min(tail)) / 2
    band = max(LOCK_BAND_PS, 0.75 * (max(tail) - min(tail)))
    settle = measure.settle_index([e - centre for e in error], band)
    figures = {"lol_events": sum(int(row["lol"]) for row in rows),
               "cal_fail": max(int(row["cal_fail"]) for row in rows),
               "longest_run": measure.longest_run(decisions),
               "lock_centre_ps": centre}
    if settle is None:
        figures.update(settle_cycle=len(rows), locked=0)
        return figures, None
    try:
        start, stop = measure.limit_cycle_window(len(error), settle, minimum=WINDOW_MINIMUM)
    except ValueError:
        figures.update(settle_cycle=rows[settle]["cycle"], locked=0)
        return figures, None
    window_runs = measure.longest_run(decisions[start:stop])
    figures.update(settle_cycle=rows[settle]["cycle"], window_start=rows[start]["cycle"],
                   window_stop=rows[stop - 1]["cycle"], longest_run_locked=window_runs,
                   dj_pp_ps=measure.limit_cycle_pp(error, start, stop))
    locked = (figures["settle_cycle"] <= SETTLE_LIMIT and figures["lol_events"] == 0
              and figures["cal_fail"] == 0 and window_runs <= RUN_LIMIT)
    figures["locked"] = int(locked)
    return figures, (start, stop)


def step_figures(rows, lsb_hz, target):
    """Correction of the loop to the code step, against the open-loop ramp."""
    error = phase_series(rows)
    index = [i for i, row in enumerate(rows) if row["cycle"] >= STEP_CYCLE + 2]
    if len(index) < 10:
        raise BenchError("step run too short")
    first, last = index[0], index[-1]
    cycles = last - first
    ramp = STEP_LSB * lsb_hz / target * loopdeck.REF_PERIOD * 1e12 * cycles
    drift = error[last] - error[first]
    return {"step_drift_ps": drift, "step_ramp_ps": ramp, "step_correction_ps": ramp + drift,
            "longest_run_step": measure.longest_run([int(row["late"]) for row in rows])}


def hold_figures(rows):
    """Count, correction sign and limit cycle of the transistor run.

    The count is right when every REF cycle has its FB edge and the offset
    never moves by half a DCO period from one cycle to the next. The
    correction has the right sign when the offset grows less after a late
    decision than after an early one, two cycles on, which is the loop's
    latency. The run starts at zero offset, not at the detector's balance
    point, so the limit cycle is taken after it has settled there.
    """
    error = phase_series(rows)
    decisions = [int(row["late"]) for row in rows]
    period_ps = loopdeck.REF_PERIOD / N * 1e12
    steps = [b - a for a, b in zip(error, error[1:])]
    count_ok = int(max(abs(step) for step in steps) < period_ps / 2)
    after_late = [steps[k + 1] for k in range(len(steps) - 1) if decisions[k] == 1]
    after_early = [steps[k + 1] for k in range(len(steps) - 1) if decisions[k] == 0]
    figures, window = lock_figures(rows)
    figures.update(count_ok=count_ok, max_offset_ps=max(abs(e) for e in error),
                   sign_ok=0)
    if after_late and after_early:
        figures.update(step_after_late_ps=sum(after_late) / len(after_late),
                       step_after_early_ps=sum(after_early) / len(after_early))
        figures["sign_ok"] = int(figures["step_after_late_ps"] < figures["step_after_early_ps"])
    return figures, window


def write_cycles(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "phase_error_ps", "late", "fine", "prop", "integrator",
                         "lock", "lol"])
        for row in rows:
            writer.writerow([int(row["cycle"]), "%.4f" % row["phase_ps"], int(row["late"]),
                             int(row["fine"]), int(row["prop"]), int(row["integrator"]),
                             int(row["lock"]), int(row["lol"])])


cpu_seconds = dco_bench.cpu_seconds


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    target = N / loopdeck.REF_PERIOD

    # presets and the frozen transistor pre-run
    band, code, lsb, prop_step, f_mid = preset_codes(corner, target)
    spice.report("preset_band", band)
    spice.report("preset_fine", code)
    spice.report("fine_lsb_mhz", lsb / 1e6)
    spice.report("prop_step_mhz", prop_step / 1e6)
    hold_cycles = int(SLICE) if SLICE else HOLD_CYCLES
    hold = transistor_setup(band, code, lsb, prop_step, hold_cycles)
    hold, _, drift = loopdeck.calibrate(corner.workdir / "calibrate", hold, corner)
    spice.report("calibration_drift_ps", drift)
    spice.report("start_integrator", hold.integrator)
    spice.report("cpu_seconds_preset", cpu_seconds())

    # model settle, transistor hold and transistor step, side by side
    step = replace(hold, cycles=STEP_CYCLES,
                   writes=[(STEP_CYCLE, loopdeck.OFFSET_ADDRESS, STEP_LSB & 0x3ff)])
    runs = {"hold": hold}
    if not SLICE:
        runs.update(model=model_setup(band, lsb, prop_step, f_mid, target), step=step)
    results = run_pair(corner, runs)
    rows_hold, _, cpu_hold, _ = results["hold"]
    write_cycles(corner.workdir / "loop_hold.csv", rows_hold)
    simulated_ns = (hold_cycles + 1) * loopdeck.REF_PERIOD * 1e9
    spice.report("cpu_s_per_ns", cpu_hold / simulated_ns)
    spice.report("cpu_seconds_hold", cpu_hold)
    if SLICE:
        return 0

    # settling run on the fitted model
    rows_model, _, cpu_model, _ = results["model"]
    write_cycles(corner.workdir / "loop_settle.csv", rows_model)
    settle, _ = lock_figures(rows_model)
    for name in ("locked", "settle_cycle", "longest_run", "lol_events", "cal_fail"):
        spice.report("%s_model" % name, settle[name])
    spice.report("start_error_ps_model", rows_model[0]["phase_ps"])
    spice.report("cpu_seconds_model", cpu_model)

    # transistor run started in lock
    held, window = hold_figures(rows_hold)
    for name in ("count_ok", "sign_ok", "max_offset_ps", "settle_cycle", "longest_run",
                 "lol_events", "cal_fail", "lock_centre_ps", "locked"):
        spice.report("%s_hold" % name, held[name])
    for name in ("step_after_late_ps", "step_after_early_ps"):
        if name in held:
            spice.report(name, held[name])
    if window is not None:
        for name in ("window_start", "window_stop", "longest_run_locked"):
            spice.report("%s_hold" % name, held[name])
        spice.report("dj_pp_ps", held["dj_pp_ps"])
    locked = (settle["locked"] == 1 and held["locked"] == 1 and held["count_ok"] == 1
              and held["sign_ok"] == 1)
    spice.report("locked", int(locked))
    power = loopdeck.supply_power(corner.workdir / "hold", corner.vdd)
    spice.report("power_analog_mw", power * 1e3)
    spice.report("power_logic_estimate_mw", loopdeck.LOGIC_POWER_ESTIMATE * 1e3)
    spice.report("power_mw", (power + loopdeck.LOGIC_POWER_ESTIMATE) * 1e3)

    # transistor step run
    rows_step, _, cpu_step, _ = results["step"]
    write_cycles(corner.workdir / "loop_step.csv", rows_step)
    for name, value in step_figures(rows_step, lsb, target).items():
        spice.report(name, value)
    spice.report("lol_events_step", sum(int(row["lol"]) for row in rows_step))
    spice.report("cpu_seconds_step", cpu_step)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, BenchError, dcofit.FitError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
