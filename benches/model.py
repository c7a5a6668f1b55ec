#!/usr/bin/env python3
# ===========================================================================
# model.py   fitted behavioural loop, lock time and tracking bandwidth
# ===========================================================================
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blockfit  # noqa: E402
import loopdeck  # noqa: E402
import noise  # noqa: E402
from mamspineclock import dcofit, measure, spice, waveform  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

REF_PERIOD      = loopdeck.REF_PERIOD
DIVIDE_RANGE    = range(20, 27)
WORKERS         = 3

# One FB period a program still checks the count, and the delay spread
# between FB edges is 0.02 ps.
DIVIDER_PERIODS = 1

# cold starts
COLD_PHASES     = (0.0, 1 / 3, 2 / 3)
# A run that ends out of lock counts as its length, 4.004 us, which is
# already over the 4.0 us limit.
COLD_CYCLES     = 1000
COLD_FIRST_EDGE = 1e-9

# jitter transfer in tracking gear
BANDWIDTH_N     = (20, 23, 26)
TONES_HZ        = (1.5e6, 3e6, 5e6, 8e6, 13e6, 21e6, 35e6)
FIRST_TONES     = (2, 3, 4)
TONE_PS         = 1.5
TRANSFER_SETTLE = 160
TRANSFER_CYCLES = 1100

# loop bench runs
SETTLE_CYCLES   = 200
STEP_CYCLES     = 60
STEP_CYCLE      = 10
STEP_LSB        = 2

# The logic's FB and REF event times must match the interpolated
# crossings to this.
TIMING_LIMIT_PS = 0.2
HALF_POWER      = 1 / math.sqrt(2)

BAND_TABLE      = loopdeck.RTL / "band_table.sv"
SEQUENCER       = loopdeck.RTL / "sequencer.sv"
SETTING_LINE    = re.compile(r"6'd(\d+)\s*:\s*begin\s+setting\s*=\s*4'd(\d+)\s*;")
STATE_LINE      = re.compile(r"localparam\s+logic\s*\[3:0\]\s*(\w+)\s*=\s*4'd(\d+)\s*;")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# The logic's bank setting of each band
# ---------------------------------------------------------------------------

def logic_settings(path=BAND_TABLE):
    """Bank setting that the logic applies at each band, from its table."""
    path = Path(path)
    if not path.is_file():
        raise BenchError("no band table in %s" % path)
    settings = {}
    for band, setting in SETTING_LINE.findall(path.read_text()):
        band, setting = int(band), int(setting)
        if band in settings or not 0 <= band < blockfit.BANDS or not 0 <= setting < 16:
            raise BenchError("%s: band %d listed twice or out of range" % (path, band))
        settings[band] = setting
    missing = [band for band in range(blockfit.BANDS) if band not in settings]
    if missing:
        raise BenchError("%s: no setting for bands %s" % (path, missing[:5]))
    return settings


def logic_states(path=SEQUENCER, names=("TRACK", "LOCKED")):
    """State codes of the sequencer, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError("no sequencer in %s" % path)
    states = {name: int(code) for name, code in STATE_LINE.findall(path.read_text())}
    missing = [name for name in names if name not in states]
    if missing:
        raise BenchError("%s: no state %s" % (path, ", ".join(missing)))
    return {name: states[name] for name in names}


# ---------------------------------------------------------------------------
# Block measurements
# ---------------------------------------------------------------------------

def run_stamp(corner):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    commit = result.stdout.strip() if result.returncode == 0 else "unknown"
    folder = Path(corner.workdir).resolve()
    if folder.is_relative_to(spice.ROOT):
        folder = folder.relative_to(spice.ROOT)
    return {"commit": commit, "finished": time.strftime("%Y-%m-%d %H:%M:%S"), "folder": str(folder)}


def bank_figures(corner, fits, bands):
    """Unit of the proportional bank at bands, as a ratio to the fine slope."""
    bits = len(blockfit.bank_pins())
    # The dco bench steps each bit alone, so here the unit takes the whole bank.
    settings = blockfit.bank_settings(bits, single_bits=False)
    results = blockfit.measure_bank(corner, bands, settings)
    figures = {"bits": bits, "settings": settings, "bands": {}}
    for band in bands:
        runs = [(band, blockfit.FINE_MIDDLE, setting) for setting in settings]
        unit, error, weights = blockfit.unit_step(settings, [results[run][0] for run in runs],
                                                  [results[run][1] for run in runs])
        figures["bands"][band] = {"unit": unit, "error": error, "weights": weights,
                                  "ratio": unit / abs(fits[band].b)}
    ratios = [item["ratio"] for item in figures["bands"].values()]
    figures["ratio"] = float(np.mean(ratios))
    return figures


def block_figures(corner, cpu):
    """Divider, detector and reference buffer at the corner."""
    divider = blockfit.divider_runs(corner, cpu)
    detector = blockfit.detector_figures(corner, cpu)
    refbuf = blockfit.refbuf_figures(corner, cpu)
    return divider, blockfit.divider_figures(divider), detector, refbuf


def assemble(corner, fits, bank, divider, detector, refbuf):
    a, b, unit = blockfit.band_tables(fits, bank["ratio"])
    buffer = refbuf[min(refbuf)]
    return blockfit.ModelFit(corner=corner.name, a=a, b=b, unit=unit,
                             divider=divider["delay"], balance=detector["balance"],
                             decision=detector["decision"], window=detector["window"],
                             refbuf=buffer["delay"], refbuf_duty=buffer["duty"],
                             start_cycles=divider["start_cycles"], unit_ratio=bank["ratio"],
                             run=run_stamp(corner))


def report_blocks(fits, bank, divider_runs, divider, detector, refbuf):
    for band in sorted(fits):
        fit = fits[band]
        spice.report("curve_a_ps_b%02d" % band, fit.a * 1e12)
        spice.report("curve_b_fs_b%02d" % band, fit.b * 1e15)
        spice.report("fine_lsb_mhz_b%02d" % band, fit.lsb(float(fit.frequency(256))) / 1e6)
    spice.report("bank_bits", bank["bits"])
    for band, item in sorted(bank["bands"].items()):
        spice.report("bank_unit_fs_b%02d" % band, item["unit"] * 1e15)
        spice.report("bank_unit_res_fs_b%02d" % band, item["error"] * 1e15)
        spice.report("bank_unit_ratio_b%02d" % band, item["ratio"])
        for code, (weight, error) in sorted(item["weights"].items()):
            spice.report("bank_weight_b%02d_s%d" % (band, code), weight)
    spice.report("bank_unit_ratio", bank["ratio"])
    for frequency, results in divider_runs:
        for item in results:
            spice.report("divider_ps_%dmhz_p%d" % (round(frequency / 1e6), item["program"]),
                         item["delay"] * 1e12)
            spice.report("divider_power_uw_%dmhz_p%d" % (round(frequency / 1e6), item["program"]),
                         item["power"] * 1e6)
    spice.report("divider_ps", divider["delay"] * 1e12)
    spice.report("divider_spread_ps", divider["delay_spread"] * 1e12)
    spice.report("divider_start_cycles", divider["start_cycles"])
    spice.report("balance_ps", detector["balance"] * 1e12)
    spice.report("balance_resolution_ps", detector["resolution"] * 1e12)
    spice.report("detector_history_ps", detector["hysteresis"] * 1e12)
    spice.report("decision_late_ps", detector["delay_late"] * 1e12)
    spice.report("decision_early_ps", detector["delay_early"] * 1e12)
    spice.report("decision_ps", detector["decision"] * 1e12)
    spice.report("detector_tau_ps", detector["tau"] * 1e12)
    spice.report("window_ps", detector["window"] * 1e12)
    for edge, item in sorted(refbuf.items()):
        tag = "%dps" % round(edge * 1e12)
        spice.report("refbuf_delay_ps_%s" % tag, item["delay"] * 1e12)
        spice.report("refbuf_duty_pct_%s" % tag, item["duty"])
        spice.report("refbuf_rise_ps_%s" % tag, item["rise"] * 1e12)
        spice.report("refbuf_fall_ps_%s" % tag, item["fall"] * 1e12)


# ---------------------------------------------------------------------------
# Runs of the behavioural loop
# ---------------------------------------------------------------------------

def cold_setup(fit, n, phase, seed):
    """Cold start through the logic's own sequence, no presets."""
    return loopdeck.LoopSetup(n=n, fit=fit, preset_start=False, track=False, hold_restart=False,
                              cycles=COLD_CYCLES, noise_ps=fit.noise * 1e12, noise_seed=seed,
                              ref_start=COLD_FIRST_EDGE + phase * REF_PERIOD)


def tracking_setup(fit, n, settings, cycles, phase_error_ps=0.0, noise=True, seed=1,
                   tone=None, writes=(), band=None):
    """Preset codes in tracking gear, loss-of-lock restart held.

    The integrator is placed so that the cell, toggling between 0 and the
    logic's setting for the band, centres on the target. Without a band
    the one whose code lies nearest mid-scale is taken.
    """
    target = n / REF_PERIOD
    if band is None:
        band, _ = fit.preset(target)
        bank = settings[band] / 2
        band, _ = fit.preset(target, bank)
    bank = settings[band] / 2
    return loopdeck.LoopSetup(n=n, fit=fit, band=band, bank=bank, cell=0, preset_start=True,
                              track=True, hold_restart=True, cycles=cycles,
                              phase_error_ps=phase_error_ps,
                              noise_ps=fit.noise * 1e12 if noise else 0.0, noise_seed=seed,
                              tone=tone, writes=list(writes))


def run_loops(corner, jobs, cpu):
    """Run (name, setup) pairs, at most WORKERS at once, each in its own folder."""
    def work(item):
        name, setup = item
        rows, _, seconds = loopdeck.simulate(corner.workdir / "loops" / name, setup, corner)
        return name, rows, seconds

    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, rows, seconds in pool.map(work, jobs):
            cpu.add(name, seconds)
            results[name] = rows
    return results


def lock_result(rows, tracking=()):
    """Lock time (s), band and events of a cold start.

    The lock time is the REF edge at which lock rose for the last time, when
    it then holds to the end of the run. A run that ends out of lock has no
    lock time. tracking holds the state codes of tracking gear, in which the
    first cycle and the longest run of equal decisions are taken.
    """
    if not rows:
        raise BenchError("empty cold-start log")
    locks = [int(row["lock"]) for row in rows]
    result = {"cal_fail": max(int(row["cal_fail"]) for row in rows),
              "lol_events": sum(int(row["lol"]) for row in rows),
              "band": int(rows[-1]["band"]), "locked": locks[-1] == 1, "lock_time": None,
              "track_cycle": None, "track_run": 0}
    if result["locked"]:
        first = len(locks) - 1
        while first > 0 and locks[first - 1] == 1:
            first -= 1
        result["lock_time"] = rows[first]["ref_ns"] * 1e-9
        result["lock_cycle"] = int(rows[first]["cycle"])
    inside = [k for k, row in enumerate(rows) if int(row["state"]) in tracking]
    if inside:
        result["track_cycle"] = int(rows[inside[0]]["cycle"])
        stretch, longest = [], 0
        for k in range(len(rows)):
            if k in inside:
                stretch.append(int(rows[k]["late"]))
            else:
                longest = max(longest, measure.longest_run(stretch))
                stretch = []
        result["track_run"] = max(longest, measure.longest_run(stretch))
    return result


def worst_lock(results, stop_time):
    """Worst lock time over runs keyed (n, phase); a run out of lock counts
    as the run's length."""
    if not results:
        raise BenchError("no cold starts")
    times = {key: (item["lock_time"] if item["locked"] else stop_time)
             for key, item in results.items()}
    value, key = measure.worst(times, "max")
    return value, key


def timing_errors(rows):
    """Largest REF and FB event-time errors of the logic, in ps."""
    worst = {}
    for key in ("ref_error_ps", "fb_error_ps"):
        values = [abs(row[key]) for row in rows if key in row and math.isfinite(row[key])]
        if not values:
            raise BenchError("no %s in the log" % key)
        worst[key] = max(values)
    return worst


def transfer(ref, fb, tone_hz, settle=TRANSFER_SETTLE):
    """Jitter transfer at the tone and the rms phase error at the detector.

    REF edges from settle on are paired with the nearest FB edge. Every
    pair must lie within a quarter period, otherwise the loop slipped.
    Returns the gain, the rms error and the rms error with the tone's own
    part taken out, which is the detector-input jitter of the loop.
    """
    ref, offsets = loopdeck.pair_edges(ref, fb, REF_PERIOD / 4)
    ref, offsets = ref[settle:], offsets[settle:]
    if len(ref) < 64:
        raise BenchError("only %d REF edges after settling" % len(ref))
    if not np.all(np.isfinite(offsets)):
        raise BenchError("FB slipped away from REF in %d cycles" % np.sum(~np.isfinite(offsets)))
    error = offsets - np.mean(offsets)
    rms = float(np.sqrt(np.mean(error ** 2)))
    residual = measure.tone_residual(ref, offsets, tone_hz)
    quiet = float(np.sqrt(np.mean(residual ** 2)))
    return measure.jitter_transfer(ref, ref + offsets, tone_hz), rms, quiet


def bandwidth(frequencies, gains):
    """-3 dB frequency and peaking (dB) of a low-pass jitter transfer.

    The crossing is interpolated in dB against log frequency between the
    last tone above half power and the first below it. A transfer still
    above half power at the highest tone gives that tone as a lower bound,
    with bounded True, so that a limit below it fails. One below half
    power at the lowest tone cannot be measured.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.shape != gains.shape or len(frequencies) < 2:
        raise BenchError("need a gain for each of at least two tones")
    if np.any(gains <= 0) or not np.all(np.isfinite(gains)) or np.any(frequencies <= 0):
        raise BenchError("tone gains and frequencies must be positive")
    order = np.argsort(frequencies)
    frequencies, gains = frequencies[order], gains[order]
    peaking = float(20 * np.log10(np.max(gains)))
    if gains[0] < HALF_POWER:
        raise BenchError("transfer below half power at the lowest tone, %.3g Hz" % frequencies[0])
    below = np.nonzero(gains < HALF_POWER)[0]
    if len(below) == 0:
        return float(frequencies[-1]), peaking, True
    k = below[0]
    db = 20 * np.log10(gains[k - 1:k + 1])
    target = 20 * math.log10(HALF_POWER)
    share = (db[0] - target) / (db[0] - db[1])
    logs = np.log10(frequencies[k - 1:k + 1])
    return float(10 ** (logs[0] + share * (logs[1] - logs[0]))), peaking, False


# ---------------------------------------------------------------------------
# Runs for the loop bench
# ---------------------------------------------------------------------------

def band_curves(corner, cpu, target):
    """Curves of the band that serves target and the one below, and the bank.

    The band is found by a binary search at mid-scale, and the bank is
    measured at the band whose code lies nearest mid-scale.
    """
    low, high = 0, blockfit.BANDS - 1
    while low < high:
        band = (low + high) // 2
        run = (band, blockfit.FINE_MIDDLE, 0)
        _, seconds = blockfit.phase_cpu(blockfit.dco_bench.simulate, corner, "model_search_%02d" % band,
                                        [[run]], blockfit.CURVE_SETTLE + blockfit.CURVE_CYCLES)
        cpu.add("model_search_%02d" % band, seconds)
        frequency = blockfit.dco_bench.measure_run(corner, run, blockfit.CURVE_SETTLE,
                                                   blockfit.CURVE_CYCLES)[0]
        if frequency < target:
            low = band + 1
        else:
            high = band
    bands = [band for band in (low - 1, low) if 0 <= band < blockfit.BANDS]
    (fits, _), seconds = blockfit.phase_cpu(blockfit.measure_curves, corner, bands)
    cpu.add("model_curves", seconds)
    chosen = dcofit.preset(fits, target)[0]
    bank, seconds = blockfit.phase_cpu(bank_figures, corner, fits, [chosen])
    cpu.add("model_bank", seconds)
    return fits, bank


def settling_setup(fit, n, phase_error_ps=10.0, cycles=SETTLE_CYCLES, noise=False, seed=1,
                   band=None):
    """Preset codes in tracking gear, started phase_error_ps from balance."""
    return tracking_setup(fit, n, logic_settings(), cycles, phase_error_ps, noise, seed,
                          band=band)


def step_setup(fit, n, cycles=STEP_CYCLES, noise=False, band=None):
    """Started in lock, with a fine-code offset of STEP_LSB at STEP_CYCLE."""
    writes = [(STEP_CYCLE, loopdeck.OFFSET_ADDRESS, STEP_LSB & 0x3ff)]
    return tracking_setup(fit, n, logic_settings(), cycles, 0.0, noise, writes=writes,
                          band=band)


def phase_run(corner, folder, setup):
    """One behavioural run: per-cycle rows (with phase_ps) and CPU seconds."""
    rows, _, seconds = loopdeck.simulate(folder, setup, corner)
    return rows, seconds


# ---------------------------------------------------------------------------
# Model bench
# ---------------------------------------------------------------------------

def rule_curves(corner, cpu):
    """Curves of all bands from the band rule, checked at held-out bands."""
    # chunk ends
    ends = blockfit.chunk_ends()
    (coarse, results), seconds = blockfit.phase_cpu(blockfit.measure_curves, corner, ends)
    cpu.add("model_curves", seconds)

    # inner bands of the anchor chunk
    anchor = blockfit.anchor_chunk(blockfit.nearest_band(coarse, blockfit.ANCHOR_TARGET))
    inner = [anchor * blockfit.CHUNK_SIZE + l for l in range(1, blockfit.CHUNK_SIZE)]
    (_, more), seconds = blockfit.phase_cpu(blockfit.measure_curves, corner, inner)
    cpu.add("model_curves", seconds)
    results.update(more)
    fits = blockfit.rule_fits(results, anchor)

    # held-out check bands
    checks = blockfit.check_bands(fits, set(ends) | set(inner))
    (measured, _), seconds = blockfit.phase_cpu(blockfit.measure_curves, corner, checks)
    cpu.add("model_curves", seconds)
    lsb, lsb_band, pct, pct_band = blockfit.rule_error(fits, measured)
    spice.report("curve_runs", len(ends) + len(inner) + len(checks))
    spice.report("curve_rule_anchor_band", anchor * blockfit.CHUNK_SIZE)
    for band in checks:
        spice.report("curve_check_band", band)
    spice.report("curve_rule_error_lsb", lsb)
    spice.report("curve_rule_error_lsb_band", lsb_band)
    spice.report("curve_rule_slope_error_pct", pct)
    spice.report("curve_rule_slope_error_pct_band", pct_band)
    if lsb > blockfit.RULE_LIMIT_LSB or pct > blockfit.RULE_LIMIT_PCT:
        raise BenchError("band rule misses band %d by %.1f LSB and band %d's slope by %.2f %%, "
                         "limits %g LSB and %g %%" % (lsb_band, lsb, pct_band, pct,
                                                      blockfit.RULE_LIMIT_LSB,
                                                      blockfit.RULE_LIMIT_PCT))
    return fits


def fitted_model(corner, cpu):
    """Block measurements at the corner, printed and written to model_fit.csv."""
    fits = rule_curves(corner, cpu)

    # proportional bank at the bands of 5.0, 5.75 and 6.5 GHz
    bands = blockfit.bank_targets_bands(fits)
    bank, seconds = blockfit.phase_cpu(bank_figures, corner, fits, bands)
    cpu.add("model_bank", seconds)

    # divider, detector and reference buffer
    divider_runs = blockfit.divider_runs(corner, cpu, fb_periods=DIVIDER_PERIODS)
    divider = blockfit.divider_figures(divider_runs)
    detector = blockfit.detector_figures(corner, cpu)
    refbuf = blockfit.refbuf_figures(corner, cpu)
    fit = assemble(corner, fits, bank, divider, detector, refbuf)
    fit.write_csv(corner.workdir / "model_fit.csv")
    report_blocks(fits, bank, divider_runs, divider, detector, refbuf)
    spice.report("cpu_seconds_blocks", cpu.total())
    return fit


def loadtxt(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError("missing %s" % path)
    return np.loadtxt(path)


def tone_job(fit, settings, n, index):
    return ("tone_n%d_t%d" % (n, index),
            tracking_setup(fit, n, settings, TRANSFER_CYCLES, seed=600 + 10 * n + index,
                           tone=(TONE_PS * 1e-12, TONES_HZ[index])))


def loop_jobs(fit, settings):
    jobs = []
    for n in DIVIDE_RANGE:
        for index, phase in enumerate(COLD_PHASES):
            jobs.append(("cold_n%d_p%d" % (n, index), cold_setup(fit, n, phase, 100 * n + index)))
    for n in BANDWIDTH_N:
        for index in FIRST_TONES:
            jobs.append(tone_job(fit, settings, n, index))
    return jobs


def next_tones(gains, count=len(TONES_HZ)):
    """Tone indices to run next for one N, from the gains of those run.

    The sweep widens by one tone below while its lowest tone is under half
    power and by one above while its highest is at or over it. For a
    transfer that stays above half power below its crossing, the crossing
    pair is the one that the whole sweep would give.
    """
    if not gains:
        raise BenchError("no tone gains")
    run = sorted(gains)
    if run != list(range(run[0], run[-1] + 1)) or run[0] < 0 or run[-1] >= count:
        raise BenchError("tones run %s are not a contiguous part of the sweep" % run)
    extra = []
    if gains[run[0]] < HALF_POWER and run[0] > 0:
        extra.append(run[0] - 1)
    if gains[run[-1]] >= HALF_POWER and run[-1] < count - 1:
        extra.append(run[-1] + 1)
    return extra


def loop_figures(corner, fit, cpu):
    """Cold starts and jitter transfer of the fitted behavioural loop."""
    settings = logic_settings()
    jobs = loop_jobs(fit, settings)
    results = run_loops(corner, jobs, cpu)

    # widen each tone sweep until it holds the half-power crossing
    tones = {n: {} for n in BANDWIDTH_N}
    while True:
        for n in BANDWIDTH_N:
            for index in range(len(TONES_HZ)):
                name = "tone_n%d_t%d" % (n, index)
                if name in results and index not in tones[n]:
                    ref, fb = loopdeck.model_crossings(corner.workdir / "loops" / name, corner.vdd)
                    tones[n][index] = transfer(ref, fb, TONES_HZ[index])
        extra = [tone_job(fit, settings, n, index) for n in BANDWIDTH_N
                 for index in next_tones({k: item[0] for k, item in tones[n].items()})]
        if not extra:
            break
        results.update(run_loops(corner, extra, cpu))
        jobs += extra

    # edge timing seen by the logic
    worst = {"ref_error_ps": 0.0, "fb_error_ps": 0.0}
    for rows in results.values():
        for key, value in timing_errors(rows).items():
            worst[key] = max(worst[key], value)
    spice.report("ref_timing_error_ps", worst["ref_error_ps"])
    spice.report("fb_timing_error_ps", worst["fb_error_ps"])
    if max(worst.values()) > TIMING_LIMIT_PS:
        raise BenchError("logic edge times miss the interpolated crossings by %.3g ps"
                         % max(worst.values()))
    realized = [np.std(loadtxt(corner.workdir / "loops" / name / "noise.txt")) * REF_PERIOD * 1e12
                for name, _ in jobs]
    spice.report("noise_ps_drawn", float(np.mean(realized)))

    # lock time
    locks = {}
    stop = (COLD_CYCLES + 1) * REF_PERIOD
    tracking = set(logic_states().values())
    for n in DIVIDE_RANGE:
        for index, _ in enumerate(COLD_PHASES):
            name = "cold_n%d_p%d" % (n, index)
            item = lock_result(results[name], tracking)
            locks[(n, index)] = item
            print("# %s: %s, band %d, cal_fail %d, loss of lock %d, tracking from cycle %s, "
                  "longest run there %d"
                  % (name, "lock at %.3f us" % (item["lock_time"] * 1e6) if item["locked"]
                     else "no lock", item["band"], item["cal_fail"], item["lol_events"],
                     item["track_cycle"], item["track_run"]))
            spice.report("lock_us_n%d_p%d" % (n, index),
                         (item["lock_time"] if item["locked"] else stop) * 1e6)
            spice.report("band_n%d_p%d" % (n, index), item["band"])
            spice.report("cal_fail_n%d_p%d" % (n, index), item["cal_fail"])
            spice.report("lol_n%d_p%d" % (n, index), item["lol_events"])
    value, (n, index) = worst_lock(locks, stop)
    spice.report("lock_worst_n", n)
    spice.report("lock_worst_phase_deg", COLD_PHASES[index] * 360)
    spice.report("cold_runs_unlocked", sum(not item["locked"] for item in locks.values()))
    spice.report("track_run_longest", max(item["track_run"] for item in locks.values()))
    spice.report("lock_time_us", value * 1e6)

    # jitter transfer
    widths = {}
    for n in BANDWIDTH_N:
        gains, rms, quiet, run = [], [], [], []
        for index in sorted(tones[n]):
            tone = TONES_HZ[index]
            gain, error, residual = tones[n][index]
            run.append(tone)
            gains.append(gain)
            rms.append(error)
            quiet.append(residual)
            spice.report("transfer_db_n%d_%smhz" % (n, ("%g" % (tone / 1e6)).replace(".", "p")),
                         20 * math.log10(gain))
        width, peaking, bounded = bandwidth(run, gains)
        widths[n] = width
        if bounded:
            print("# N = %d: transfer above half power at every tone, so %g MHz is a lower bound"
                  % (n, width / 1e6))
        spice.report("detector_jitter_ps_n%d" % n, float(np.median(quiet)) * 1e12)
        spice.report("detector_jitter_tone_ps_n%d" % n, max(rms) * 1e12)
        spice.report("track_bw_mhz_n%d" % n, width / 1e6)
        spice.report("peaking_db_n%d" % n, peaking)
    spice.report("tone_ps", TONE_PS)
    value, n = measure.worst(widths, "max")
    spice.report("track_bw_worst_n", n)
    spice.report("track_bw_mhz", value / 1e6)
    spice.report("cpu_seconds_loops", sum(cpu.total(name) for name, _ in jobs))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def block_scope(corner, cpu, scope):
    """Block measurements alone, with no loop run.

    "blocks" runs every block and adds the dco bench's range figures,
    taken from the fitted curves. "timing" leaves the DCO out, for runs
    made while its netlist is still changing.
    """
    if scope == "blocks":
        fit = fitted_model(corner, cpu)
        fits = {band: dcofit.BandFit(fit.a[band], fit.b[band]) for band in range(blockfit.BANDS)}
        spans = [fits[band].span() for band in range(blockfit.BANDS)]
        low, high = blockfit.dco_bench.RANGE_HZ
        overlap, band = dcofit.least_overlap(fits, low, high)
        spice.report("f_low_ghz", min(span[0] for span in spans) / 1e9)
        spice.report("f_high_ghz", max(span[1] for span in spans) / 1e9)
        spice.report("overlap_min_pct", overlap)
        spice.report("overlap_min_band", band)
        spice.report("bands_in_use", sum(dcofit.reaches(span, low, high) for span in spans))
        return
    if scope != "timing":
        raise BenchError("MODEL_SCOPE=%s: use blocks or timing" % scope)

    divider_runs, divider, detector, refbuf = block_figures(corner, cpu)
    for frequency, results in divider_runs:
        for item in results:
            spice.report("divider_ps_%dmhz_p%d" % (round(frequency / 1e6), item["program"]),
                         item["delay"] * 1e12)
    spice.report("divider_ps", divider["delay"] * 1e12)
    spice.report("divider_spread_ps", divider["delay_spread"] * 1e12)
    spice.report("divider_start_cycles", divider["start_cycles"])
    for name, key in (("balance_ps", "balance"), ("detector_history_ps", "hysteresis"),
                      ("decision_ps", "decision"), ("detector_tau_ps", "tau"),
                      ("window_ps", "window")):
        spice.report(name, detector[key] * 1e12)
    for edge, item in sorted(refbuf.items()):
        tag = "%dps" % round(edge * 1e12)
        spice.report("refbuf_delay_ps_%s" % tag, item["delay"] * 1e12)
        spice.report("refbuf_duty_pct_%s" % tag, item["duty"])


def jitter_budget(corner, fit, cpu, linearity=False):
    """Random-jitter estimate at 6.0 GHz, printed, with phase_noise.csv."""
    return noise.run_budget(corner, fit, logic_settings(), cpu, run_stamp(corner), linearity)


def main():
    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    cpu = blockfit.CpuLog()

    # MODEL_SCOPE=blocks or timing stops before the loop runs. MODEL_SCOPE=jitter
    # runs the budget alone on the fit in MODEL_FIT, a model_fit.csv of an
    # earlier run at the same corner, with the kick linearity check.
    scope = os.environ.get("MODEL_SCOPE", "")
    if scope == "jitter":
        fit = blockfit.ModelFit.read_csv(os.environ.get("MODEL_FIT", ""))
        if fit.corner != corner.name:
            raise BenchError("MODEL_FIT is of corner %s, not %s" % (fit.corner, corner.name))
        jitter_budget(corner, fit, cpu, linearity=True)
    elif scope:
        block_scope(corner, cpu, scope)
    else:
        fit = fitted_model(corner, cpu)

        # The noisy loop runs take white frequency noise with the same
        # free-running phase noise at 1 MHz as the estimate.
        fit.noise = jitter_budget(corner, fit, cpu).white_fm()
        fit.write_csv(corner.workdir / "model_fit.csv")
        spice.report("noise_ps", fit.noise * 1e12)
        loop_figures(corner, fit, cpu)
    spice.report("cpu_seconds", cpu.total())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, BenchError, blockfit.CheckError, dcofit.FitError,
            waveform.WaveformError, noise.NoiseError, ValueError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
