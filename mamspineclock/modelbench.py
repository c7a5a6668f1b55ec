# ===========================================================================
# modelbench.py   fitted behavioural loop, lock time and tracking bandwidth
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

from mamspineclock import blockfit, dcofit, loopdeck, measure, noise, spice, waveform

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
LOCK_LIMIT      = 4e-6     # lock-time row, printed as a margin beside the figure
COLD_FIRST_EDGE = 1e-9

# jitter transfer in tracking gear
BANDWIDTH_N     = (20, 23, 26)
TONES_MHZ       = (4, 5, 6, 8, 10, 12, 15, 18, 22, 27, 33, 40, 48, 58)
TONES_HZ        = tuple(mhz * 1e6 for mhz in TONES_MHZ)
TRANSFER_SETTLE = 160
# Each 1 us segment holds whole periods of every tone, since the tones
# are whole MHz.
SEGMENT_CYCLES  = 250
QUIET_CYCLES    = TRANSFER_SETTLE + 12 * SEGMENT_CYCLES
# A gain is read from runs of its own seeds rather than one long run,
# since ngspice walks each PWL source from its start at every step and the
# cost of a cycle grows with the run's length. Runs are added in seed order
# until the gain is read to GAIN_ERROR. The first batch holds two runs,
# because the scatter of one run's 10 segments is itself uncertain by a
# quarter and would stop a gain early on a low draw.
TONE_CYCLES     = TRANSFER_SETTLE + 10 * SEGMENT_CYCLES
TONE_FIRST_RUNS = 2
TONE_MORE_RUNS  = 1
TONE_MOST_RUNS  = 10
# A gain whose error, taken down by the root of the run count to
# TONE_MOST_RUNS runs, is still over this many times GAIN_ERROR fails at
# once. A tracking loop reads its gains to 2 to 6 % from two runs, which
# scales to under 3 %, while a loop that barely tracks read 9 to 67 % after
# all ten runs.
TONE_HOPELESS   = 1.5
TONE_SHARE      = 0.5
GAIN_ERROR      = 0.05
NOISE_TAPS      = 64
NOISE_SPAN_HZ   = (1e6, 100e6)

# loop bench runs
SETTLE_CYCLES   = 200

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


class GainError(BenchError):
    """A tone's gain could not be read to its error limit."""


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
    if bits != blockfit.BANK_BITS:
        raise BenchError("the DCO has %d bank pins, the model %d" % (bits, blockfit.BANK_BITS))
    settings = blockfit.bank_settings(bits)
    periods = {band: 1 / float(fits[band].frequency(blockfit.FINE_MIDDLE)) for band in bands}
    results = blockfit.measure_bank(corner, bands, settings, periods=periods)
    figures = {"bits": bits, "settings": settings, "bands": {}}
    for band in bands:
        runs = [(band, blockfit.FINE_MIDDLE, setting) for setting in settings]
        unit, error, weights = blockfit.unit_step(settings, [results[run][0] for run in runs],
                                                  [results[run][1] for run in runs])
        figures["bands"][band] = {"unit": unit, "error": error, "weights": weights,
                                  "ratio": unit / abs(fits[band].b)}
    ratios = [item["ratio"] for item in figures["bands"].values()]
    figures["ratio"] = float(np.mean(ratios))

    # Each bit's own step, in units, so that a bit that is weak or never
    # switches is modelled as the netlist has it.
    measured = [blockfit.bank_bit_weight([item["weights"][1 << bit]
                                          for item in figures["bands"].values()], bit)
                for bit in range(bits)]
    figures["bit_weights"] = [weight for weight, _ in measured]
    figures["bit_errors"] = [error for _, error in measured]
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
                             weights=bank["bit_weights"],
                             run=run_stamp(corner))


def report_blocks(fits, bank, divider_runs, divider, detector, refbuf):
    for band in sorted(fits):
        fit = fits[band]
        spice.report("curve_a_ps_b%02d" % band, fit.a * 1e12)
        spice.report("curve_b_fs_b%02d" % band, fit.b * 1e15)
        spice.report("fine_lsb_mhz_b%02d" % band, fit.lsb(float(fit.frequency(dcofit.MID_CODE))) / 1e6)
    spice.report("bank_bits", bank["bits"])
    for band, item in sorted(bank["bands"].items()):
        spice.report("bank_unit_fs_b%02d" % band, item["unit"] * 1e15)
        spice.report("bank_unit_res_fs_b%02d" % band, item["error"] * 1e15)
        spice.report("bank_unit_ratio_b%02d" % band, item["ratio"])
        for code, (weight, error) in sorted(item["weights"].items()):
            spice.report("bank_weight_b%02d_s%d" % (band, code), weight)
    spice.report("bank_unit_ratio", bank["ratio"])
    for bit, (weight, error) in enumerate(zip(bank["bit_weights"], bank["bit_errors"])):
        spice.report("bank_bit%d_units" % bit, weight)
        spice.report("bank_bit%d_error_units" % bit, error)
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
                   tone=None, band=None):
    """Preset codes in tracking gear, loss-of-lock restart held.

    The integrator is placed so that the cell, toggling between 0 and the
    logic's setting for the band, centres on the target. Without a band
    the one whose code lies nearest mid-scale is taken.
    """
    target = n / REF_PERIOD
    if band is None:
        band, _ = fit.preset(target)
        bank = fit.bank_units(settings[band]) / 2
        band, _ = fit.preset(target, bank)
    bank = fit.bank_units(settings[band]) / 2
    return loopdeck.LoopSetup(n=n, fit=fit, band=band, bank=bank, cell=0, preset_start=True,
                              track=True, hold_restart=True, cycles=cycles,
                              phase_error_ps=phase_error_ps,
                              noise_ps=fit.noise * 1e12 if noise else 0.0, noise_seed=seed,
                              tone=tone)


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
              "track_cycle": None, "track_run": 0,
              "raises": measure.rises(row["raised"] for row in rows)}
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


def detector_offsets(ref, fb, settle=TRANSFER_SETTLE, minimum=SEGMENT_CYCLES):
    """REF edges and FB less REF offsets after settling.

    REF edges are paired with the nearest FB edge, and every pair must lie
    within a quarter period, otherwise the loop slipped.
    """
    ref, offsets = loopdeck.pair_edges(ref, fb, REF_PERIOD / 4)
    ref, offsets = ref[settle:], offsets[settle:]
    if len(ref) < minimum:
        raise BenchError("only %d REF edges after settling" % len(ref))
    if not np.all(np.isfinite(offsets)):
        raise BenchError("FB slipped away from REF in %d cycles" % np.sum(~np.isfinite(offsets)))
    return ref, offsets


def noise_history(setup, count, settle=TRANSFER_SETTLE):
    """Ring noise of the run from NOISE_TAPS - 1 cycles before the first
    settled REF edge up to the last of count edges."""
    values = loopdeck.noise_values(setup)
    if settle < NOISE_TAPS - 1 or settle + count > len(values):
        raise BenchError("no ring noise for REF edges %d to %d" % (settle, settle + count))
    return values[settle - NOISE_TAPS + 1:settle + count]


def run_record(folder, setup, vdd):
    """REF edges, detector offsets and ring noise of a tracking run."""
    ref, fb = loopdeck.model_crossings(folder, vdd)
    source = loopdeck.reference_edges(setup)
    if len(ref) == 0 or abs(ref[0] - source[0]) > 1e-12:
        raise BenchError("%s: first REF crossing is not the source's first edge" % folder)
    ref, offsets = detector_offsets(ref, fb)
    return ref, offsets, noise_history(setup, len(ref))


def noise_bandwidth(response, span=NOISE_SPAN_HZ):
    """Half-power frequency of the jitter transfer read from the ring noise.

    response holds the offsets (s) that a fractional frequency offset of one
    cycle leaves over the following cycles. That offset moves the free ring's
    edges by -REF_PERIOD for good, so the error transfer is the response
    times (1 - 1/z) / -REF_PERIOD and the jitter transfer is one less it.
    The first frequency of span below half power is returned, or None.
    """
    frequencies = np.geomspace(span[0], span[1], 400)
    delay = np.exp(-2j * np.pi * frequencies * REF_PERIOD)
    error = np.polyval(np.asarray(response)[::-1], delay) * (1 - delay) / -REF_PERIOD
    below = np.nonzero(np.abs(1 - error) < HALF_POWER)[0]
    return float(frequencies[below[0]]) if len(below) else None


def quiet_figures(ref, offsets, noise):
    """Rms detector-input jitter of a run without a tone, and the rough
    crossing that its response to the ring noise gives."""
    response = measure.noise_response(ref, offsets, noise, NOISE_TAPS)
    return float(np.std(offsets)), noise_bandwidth(response)


def tone_figures(ref, offsets, noise, tone_hz):
    """Segment ratios of the jitter transfer at the tone, and the rms
    detector-input jitter with the tone on.

    The offsets' response to the run's ring noise is taken out before the
    tone is read. The noise was drawn apart from the tone, so this leaves
    the gain as it is and only narrows its scatter.
    """
    clean = measure.cancel_noise(ref, offsets, noise, NOISE_TAPS, tone_hz)
    stimulus = measure.tie(ref)
    try:
        ratios = measure.segment_ratios(ref, stimulus, stimulus + clean, tone_hz, SEGMENT_CYCLES)
    except ValueError as error:
        raise BenchError("tone at %g MHz: %s" % (tone_hz / 1e6, error)) from None
    return ratios, float(np.std(offsets))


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


def bandwidth_error(frequencies, gains, errors):
    """Standard error of bandwidth() from those of the gains, as a ratio.

    Each gain is moved by its error in turn and the crossing's moves are
    added in quadrature. None when the crossing lies beyond the tones.
    """
    width, _, bounded = bandwidth(frequencies, gains)
    if bounded:
        return None
    total = 0.0
    for k, error in enumerate(errors):
        moved = list(gains)
        moved[k] += error
        total += (bandwidth(frequencies, moved)[0] / width - 1) ** 2
    return math.sqrt(total)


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
    for index, band in enumerate(checks):
        spice.report("curve_check_band_%d" % index, band)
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


def cold_jobs(fit):
    jobs = []
    for n in DIVIDE_RANGE:
        for index, phase in enumerate(COLD_PHASES):
            jobs.append(("cold_n%d_p%d" % (n, index), cold_setup(fit, n, phase, 100 * n + index)))
    return jobs


def quiet_job(fit, settings, n):
    return "quiet_n%d" % n, tracking_setup(fit, n, settings, QUIET_CYCLES, seed=100 * n + 50)


def tone_job(fit, settings, n, index, amplitude, run=0):
    return ("tone_n%d_t%d_r%d" % (n, index, run),
            tracking_setup(fit, n, settings, TONE_CYCLES,
                           seed=10000 * (run + 1) + 100 * n + TONES_MHZ[index],
                           tone=(amplitude, TONES_HZ[index])))


def first_tone(estimate):
    """Sweep tone nearest a rough crossing on a log scale, the top one without it."""
    if estimate is None:
        return len(TONES_HZ) - 1
    return int(np.argmin(np.abs(np.log(np.array(TONES_HZ) / estimate))))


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


def next_runs(tones, n):
    """Tone runs to make next at one N, as (tone index, first run, count).

    tones holds the gain, its error and the rms of each run made, by tone
    index. A gain read worse than GAIN_ERROR gets the next TONE_MORE_RUNS
    seeds, and one still worse after TONE_MOST_RUNS runs fails, as does one
    that TONE_MOST_RUNS runs would leave over TONE_HOPELESS times the limit.
    Once every gain is read the sweep widens as next_tones says, each new
    tone starting with TONE_FIRST_RUNS runs.
    """
    repeats = []
    for index, item in sorted(tones.items()):
        if item["error"] <= GAIN_ERROR * item["gain"]:
            continue
        made = len(item["rms"])
        ratio = item["error"] / item["gain"]
        hopeless = ratio * math.sqrt(made / TONE_MOST_RUNS) > TONE_HOPELESS * GAIN_ERROR
        if made >= TONE_MOST_RUNS or hopeless:
            raise GainError("gain at N = %d and %g MHz read to %.1f %% over %d runs, limit %g %%%s"
                             % (n, TONES_HZ[index] / 1e6, 100 * ratio, made, 100 * GAIN_ERROR,
                                ", out of reach of %d runs" % TONE_MOST_RUNS
                                if made < TONE_MOST_RUNS else ""))
        repeats.append((index, made, min(TONE_MORE_RUNS, TONE_MOST_RUNS - made)))
    if repeats:
        return repeats
    gains = {index: item["gain"] for index, item in tones.items()}
    return [(index, 0, TONE_FIRST_RUNS) for index in next_tones(gains)]


def jitter_transfer(corner, fit, settings, cpu, results=None):
    """Quiet run and tone sweep in tracking gear at each N of BANDWIDTH_N.

    results holds runs already made by name, and the tone runs are added
    to it. Each N gets one quiet run, whose rms sets the tone amplitude
    and whose noise response picks the first tone. A gain read
    worse than GAIN_ERROR gets more runs as next_runs says. The sweep then
    widens until it holds the half-power crossing.
    """
    results = {} if results is None else results
    setups = dict(quiet_job(fit, settings, n) for n in BANDWIDTH_N)
    missing = [(name, setup) for name, setup in setups.items() if name not in results]
    if missing:
        results.update(run_loops(corner, missing, cpu))

    # quiet runs
    folder = corner.workdir / "loops"
    sweeps = {}
    for n in BANDWIDTH_N:
        name = "quiet_n%d" % n
        setup = setups[name]
        rms, guess = quiet_figures(*run_record(folder / name, setup, corner.vdd))
        sweeps[n] = {"rms": rms, "guess": guess, "tones": {}, "band": setup.band,
                     "amplitude": math.floor(TONE_SHARE * rms * 1e15) * 1e-15,
                     "edge_ps": n * fit.unit[setup.band] * settings[setup.band] * 1e12}
    pending = [(n, first_tone(sweeps[n]["guess"]), 0, TONE_FIRST_RUNS) for n in BANDWIDTH_N]

    # tone runs, added or widened until every N holds its crossing
    while pending:
        jobs = [(n, index, tone_job(fit, settings, n, index, sweeps[n]["amplitude"], run))
                for n, index, first, count in pending for run in range(first, first + count)]
        results.update(run_loops(corner, [job for _, _, job in jobs], cpu))
        for n, index, (name, setup) in jobs:
            ratios, rms = tone_figures(*run_record(folder / name, setup, corner.vdd),
                                       TONES_HZ[index])
            item = sweeps[n]["tones"].setdefault(index, {"ratios": [], "rms": []})
            item["ratios"] = np.concatenate([item["ratios"], ratios])
            item["rms"].append(rms)
            item["gain"], item["error"] = measure.mean_gain(item["ratios"])
        pending = [(n, *batch) for n in BANDWIDTH_N for batch in next_runs(sweeps[n]["tones"], n)]
    return sweeps, results


def report_transfer(sweeps):
    widths = {}
    for n, sweep in sorted(sweeps.items()):
        spice.report("detector_jitter_ps_n%d" % n, sweep["rms"] * 1e12)
        spice.report("tone_ps_n%d" % n, sweep["amplitude"] * 1e12)
        spice.report("band_n%d" % n, sweep["band"])
        spice.report("edge_step_ps_n%d" % n, sweep["edge_ps"])
        if sweep["guess"] is not None:
            spice.report("noise_bw_mhz_n%d" % n, sweep["guess"] / 1e6)
        run, gains, errors = [], [], []
        for index, item in sorted(sweep["tones"].items()):
            tag = "n%d_%dmhz" % (n, TONES_MHZ[index])
            run.append(TONES_HZ[index])
            gains.append(item["gain"])
            errors.append(item["error"])
            spice.report("transfer_db_%s" % tag, 20 * math.log10(item["gain"]))
            spice.report("transfer_gain_%s" % tag, item["gain"])
            spice.report("transfer_error_pct_%s" % tag, 100 * item["error"] / item["gain"])
            spice.report("transfer_runs_%s" % tag, len(item["rms"]))
            spice.report("detector_jitter_tone_ps_%s" % tag, float(np.mean(item["rms"])) * 1e12)
        width, peaking, bounded = bandwidth(run, gains)
        spread = bandwidth_error(run, gains, errors)
        widths[n] = width
        if bounded:
            print("# N = %d: transfer above half power at every tone, so %g MHz is a lower bound"
                  % (n, width / 1e6))
        spice.report("track_bw_mhz_n%d" % n, width / 1e6)
        if spread is not None:
            spice.report("track_bw_error_pct_n%d" % n, 100 * spread)
        spice.report("peaking_db_n%d" % n, peaking)
    value, n = measure.worst(widths, "max")
    spice.report("track_bw_worst_n", n)
    spice.report("track_bw_mhz", value / 1e6)


def check_timing(results):
    """Largest edge-time errors of the logic over the runs, printed and checked."""
    worst = {"ref_error_ps": 0.0, "fb_error_ps": 0.0}
    for rows in results.values():
        for key, value in timing_errors(rows).items():
            worst[key] = max(worst[key], value)
    spice.report("ref_timing_error_ps", worst["ref_error_ps"])
    spice.report("fb_timing_error_ps", worst["fb_error_ps"])
    if max(worst.values()) > TIMING_LIMIT_PS:
        raise BenchError("logic edge times miss the interpolated crossings by %.3g ps"
                         % max(worst.values()))


def run_cpu(cpu, names):
    return sum(seconds for name, seconds in cpu.runs if name in names)


def loop_figures(corner, fit, cpu):
    """Cold starts and jitter transfer of the fitted behavioural loop."""
    settings = logic_settings()
    jobs = cold_jobs(fit) + [quiet_job(fit, settings, n) for n in BANDWIDTH_N]
    results = run_loops(corner, jobs, cpu)

    # edge timing seen by the logic
    check_timing(results)

    # Lock time is printed before the jitter transfer, which a loop that
    # barely tracks can fail to read to its error limit.
    locks = {}
    stop = (COLD_CYCLES + 1) * REF_PERIOD
    tracking = set(logic_states().values())
    for n in DIVIDE_RANGE:
        for index, _ in enumerate(COLD_PHASES):
            name = "cold_n%d_p%d" % (n, index)
            item = lock_result(results[name], tracking)
            locks[(n, index)] = item
            print("# %s: %s, band %d, cal_fail %d, loss of lock %d, tracking from cycle %s, "
                  "longest run there %d, raises %d"
                  % (name, "lock at %.3f us" % (item["lock_time"] * 1e6) if item["locked"]
                     else "no lock", item["band"], item["cal_fail"], item["lol_events"],
                     item["track_cycle"], item["track_run"], item["raises"]))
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
    spice.report("cold_raises", sum(item["raises"] for item in locks.values()))
    spice.report("lock_time_us", value * 1e6)
    spice.report("lock_time_margin_pct", 100 * (1 - value / LOCK_LIMIT))
    sys.stdout.flush()

    # jitter transfer
    # A gain that cannot be read to its limit leaves the bandwidth unprinted,
    # so that its row fails as not measured while the lock time still stands.
    try:
        sweeps, results = jitter_transfer(corner, fit, settings, cpu, results)
    except GainError as error:
        print("# no track_bw_mhz: %s" % error)
        spice.report("cpu_seconds_loops", run_cpu(cpu, results))
        return
    check_timing(results)
    realized = [np.std(loadtxt(corner.workdir / "loops" / name / "noise.txt")) * REF_PERIOD * 1e12
                for name in results]
    spice.report("noise_ps_drawn", float(np.mean(realized)))
    report_transfer(sweeps)
    spice.report("cpu_seconds_bandwidth",
                 run_cpu(cpu, [name for name in results if not name.startswith("cold_")]))
    spice.report("cpu_seconds_loops", run_cpu(cpu, results))


def bandwidth_scope(corner, fit, cpu):
    """Jitter transfer alone, on a fit of an earlier run."""
    if not fit.noise > 0:
        raise BenchError("MODEL_FIT holds no ring noise")
    sweeps, results = jitter_transfer(corner, fit, logic_settings(), cpu)
    check_timing(results)
    report_transfer(sweeps)
    spice.report("cpu_seconds_bandwidth", run_cpu(cpu, results))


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
        raise BenchError("MODEL_SCOPE=%s: use blocks, timing, jitter or bandwidth" % scope)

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
    # earlier run at the same corner, with the kick linearity check, and
    # MODEL_SCOPE=bandwidth the jitter transfer alone on such a fit.
    scope = os.environ.get("MODEL_SCOPE", "")
    if scope in ("jitter", "bandwidth"):
        fit = blockfit.ModelFit.read_csv(os.environ.get("MODEL_FIT", ""))
        if fit.corner != corner.name:
            raise BenchError("MODEL_FIT is of corner %s, not %s" % (fit.corner, corner.name))
        if scope == "jitter":
            jitter_budget(corner, fit, cpu, linearity=True)
        else:
            bandwidth_scope(corner, fit, cpu)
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


def run():
    """Exit status of the bench, with its failure printed."""
    try:
        return main()
    except (spice.SimulationError, BenchError, blockfit.CheckError, dcofit.FitError,
            waveform.WaveformError, noise.NoiseError, ValueError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        return 1
