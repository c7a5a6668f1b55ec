# ===========================================================================
# blockfit.py   block measurements behind the behavioural loop model
# ===========================================================================
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mamspineclock import dcobench as dco_bench
from mamspineclock import dcofit, measure, spice, waveform

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"

BANDS         = 64
FINE_MIDDLE   = dcofit.MID_CODE
CURVE_CODES   = (0, dcofit.MID_CODE, dcofit.FINE_CODES - 1)
CURVE_SETTLE  = 2
CURVE_CYCLES  = 2
STEP_SETTLE   = 1
BANK_SETTLE   = 2
BANK_CYCLES   = 16
BANK_TAIL     = 1.5
BANK_TARGETS  = (5.0e9, 5.75e9, 6.5e9)
BANDS_PER_DECK = 4
WORKERS       = 3

REF_PERIOD    = 4e-9
EDGE          = 15e-12
START_CYCLES  = 15
FB_PERIODS    = 2
# clock periods after the last counted one, for the FB delay and a late edge
DIVIDER_TAIL  = 3
# N = 20 at 5.0 GHz and N = 26 at 6.5 GHz, one divider a deck
DIVIDER_CASES = ((5.0e9, (4,)), (6.5e9, (10,)))
SEARCH_STEPS  = 12
SLOW_FACTOR   = 2.0
SEEDS         = [1, 2, 3, 4, 5]
SIGMA_VT      = 0.010

# White frequency noise of the ring as rms phase a reference cycle, from
# the worst corner's jitter estimate (-86.17 dBc/Hz at 1 MHz from 6 GHz):
# model bench, ss_0p665v_125c, run folder /tmp/mamspine/s5/jitter/model_ss.
NOISE_RMS     = 0.518e-12


class CheckError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# ngspice runs with their own CPU time
# ---------------------------------------------------------------------------

run_timed = spice.run_deck_timed


def run_many_timed(jobs, workers=WORKERS):
    """Run (deck, name, folder, stop_time) tuples, at most workers at once."""
    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        futures = [pool.submit(run_timed, *job) for job in jobs]
        return [future.result() for future in futures]


class CpuLog:
    """CPU seconds of each ngspice run, printed as comment lines."""

    def __init__(self):
        self.runs = []

    def add(self, name, cpu):
        self.runs.append((name, cpu))
        print("# cpu %s %.2f s" % (name, cpu))
        sys.stdout.flush()

    def total(self, prefix=""):
        return sum(cpu for name, cpu in self.runs if name.startswith(prefix))


# ---------------------------------------------------------------------------
# Corner for a run outside signoff
# ---------------------------------------------------------------------------

def scratch_corner(name, process, vdd, temp, scale, folder, leaves):
    """Corner with its own header and leaf netlist, for runs by hand."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(".include %s\n.temp %g\n.param vdd=%g rscale=%g cscale=%g wire=1\n"
                      % (KIT / ("7nm_%s.pm" % process.upper()), temp, vdd, scale, scale))
    netlist = folder / "cells.sp"
    netlist.write_text("\n".join((spice.BLOCKS / ("%s.sp" % leaf)).read_text() for leaf in leaves))
    return spice.Corner(name=name, process=process, vdd=vdd, temp=temp, rscale=scale,
                        cscale=scale, header=header, netlist=netlist, workdir=folder)


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------

def test_cells():
    """Drivers and loads that stand for the neighbouring blocks."""
    return """
.subckt drive in out vdd vss
Nmp1 out in vdd vdd pmos_lvt nfin=4
Nmn1 out in vss vss nmos_lvt nfin=4
Cout out vss {0.15f*cscale}
.ends drive
.subckt bridge in vdd vss
Nmp1 out in vdd vdd pmos_lvt nfin=1
Nmn1 out in vss vss nmos_lvt nfin=1
Cout out vss {0.15f*cscale}
.ends bridge
"""


def control(stop, step, vectors, data, start=""):
    return """
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran %g %g 0 %g %s
wrdata %s %s
%s
.endc
.end
""" % (step, stop, step, start, data, " ".join(vectors), spice.tran_end_lines())


def whole_ps(value):
    """Stop time on a whole picosecond, because tran_end echoes six digits."""
    return math.ceil(value / 1e-12) * 1e-12


def pulse(period, delay=0.0, edge=EDGE):
    return "PULSE(0 {vdd} %g %g %g %g %g)" % (delay, edge, edge, period / 2 - edge, period)


def read(folder, name, vectors):
    try:
        return waveform.read_wrdata(Path(folder) / ("%s.txt" % name), vectors)
    except waveform.WaveformError as error:
        raise CheckError(str(error))


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

def divider_deck(corner, frequency, programs, name, fb_periods=FB_PERIODS):
    period = 1.0 / frequency
    # release while in is low, so the next rising in edge is the first counted
    release = math.ceil(1e-9 / period) * period + 0.1 * period
    longest = START_CYCLES + fb_periods * (16 + max(programs)) + DIVIDER_TAIL
    stop = whole_ps(release + longest * period)
    # The dynamic nodes leave no operating point at the cold corner, so the
    # supplies ramp up from zero with restart already asserted.
    ramp = "PWL(0 0 100e-12 {vdd})"
    lines = ["divider at %.2f GHz" % (frequency / 1e9), corner.includes("divider"), test_cells(),
             "Vdrv drv 0 %s" % ramp,
             "Vclk src 0 %s" % pulse(period),
             "Vrst rstsrc 0 PWL(0 0 %g 0 %g {vdd})" % (release, release + 20e-12)]
    vectors = []
    for k, program in enumerate(programs):
        bits = ["drv" if program >> bit & 1 else "0" for bit in (3, 2, 1, 0)]
        lines += [
            "Vdd%d sup%d 0 %s" % (k, k, ramp),
            "Xdrive%d src in%d drv 0 drive" % (k, k),
            "Xrestart%d rstsrc restart%d drv 0 drive" % (k, k),
            "Xdut%d in%d %s restart%d fb%d sup%d 0 divider" % (k, k, " ".join(bits), k, k, k),
            "Xload%d fb%d 0 early%d late%d drv 0 bbpd" % (k, k, k, k),
            "Xbridge%d fb%d drv 0 bridge" % (k, k),
        ]
        vectors += ["v(in%d)" % k, "v(fb%d)" % k, "i(Vdd%d)" % k]
    # Larger steps collapsed to the minimum at the first fb edge at ff, -40 C.
    step = min(period / 50, 1e-12)
    deck = "\n".join(lines) + control(stop, step, vectors, name + ".txt", start="uic")
    return deck, stop, release


def divider_result(corner, name, programs, release, fb_periods=FB_PERIODS):
    names = []
    for k in range(len(programs)):
        names += ["v(in%d)" % k, "v(fb%d)" % k, "i(Vdd%d)" % k]
    data = read(corner.workdir, name, names)
    return divider_edges(data, corner.vdd, programs, release, fb_periods)


def divider_edges(data, vdd, programs, release, fb_periods=FB_PERIODS):
    """Counts, start count, power and clock-to-FB delay of each program."""
    time = data["time"]
    level = vdd / 2
    results = []
    for k, program in enumerate(programs):
        clock = measure.crossings(time, data["v(in%d)" % k], level, "rise")
        fb = measure.crossings(time, data["v(fb%d)" % k], level, "rise")
        if np.any(fb < release):
            raise CheckError("fb%d toggled while restart was high" % k)
        if len(fb) < fb_periods + 1:
            raise CheckError("fb%d: %d edges, need %d" % (k, len(fb), fb_periods + 1))
        counts = [int(np.sum((clock > a) & (clock <= b))) for a, b in zip(fb, fb[1:])]
        counts = counts[:fb_periods]
        after = clock[clock > release + 25e-12]
        first = int(np.sum(after < fb[0]))
        if first < 1:
            raise CheckError("fb%d rose before the first clock edge" % k)

        # power over whole fb periods
        window = (time >= fb[0]) & (time <= fb[fb_periods])
        current = (-np.trapezoid(data["i(Vdd%d)" % k][window], time[window])
                   / (fb[fb_periods] - fb[0]))

        # delay from the clock edge that ends each count
        ends = [clock[clock < edge][-1] for edge in fb[:fb_periods + 1]]
        delays = np.array(fb[:fb_periods + 1]) - np.array(ends)
        results.append({"program": program, "counts": counts, "first": first,
                        "power": current * vdd, "delay": float(np.mean(delays)),
                        "delay_spread": float(np.ptp(delays))})
    return results


def divides_right(results):
    return all(all(count == 16 + item["program"] for count in item["counts"])
               and item["first"] == START_CYCLES for item in results)


def divider_figures(cases):
    """Delay and start count of the divider over (frequency, results) cases.

    The delay is taken from the clock edge just before each FB edge, which
    is the edge that ended the count only while the delay is shorter than a
    clock period. Two clock frequencies alias a longer delay differently,
    so their delays must agree.
    """
    if not cases:
        raise CheckError("no divider runs")
    delays, firsts = [], set()
    by_frequency = {}
    for frequency, results in cases:
        if not divides_right(results):
            raise CheckError("divider miscounts at %.3g GHz: %s"
                             % (frequency / 1e9, [item["counts"] for item in results]))
        for item in results:
            if not 0 < item["delay"] < 1 / frequency:
                raise CheckError("divider delay %.3g ps outside one clock period"
                                 % (item["delay"] * 1e12))
            delays.append(item["delay"])
            firsts.add(item["first"])
            by_frequency.setdefault(frequency, []).append(item["delay"])
    means = [np.mean(values) for values in by_frequency.values()]
    spread = max(means) - min(means)
    shortest = 1 / max(by_frequency)
    if spread > 0.25 * shortest:
        raise CheckError("divider delays disagree by %.3g ps between clock frequencies"
                         % (spread * 1e12))
    return {"delay": float(np.mean(delays)), "delay_spread": float(np.ptp(delays)),
            "start_cycles": firsts.pop()}


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------

def detector_deck(corner, offset, history, name, delvt=None):
    """Two rising clk edges. The first sees d at the history level, and d
    crosses ahead of the second by about offset."""
    first, second = 150e-12, 2150e-12
    clock = "PWL(0 {vdd} %g {vdd} %g 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (
        first, first + EDGE, first + 150e-12, first + 150e-12 + EDGE, second, second + EDGE)
    rise = second - offset
    if history == "low":
        data = "PWL(0 0 %g 0 %g {vdd})" % (rise, rise + 20e-12)
    else:
        data = "PWL(0 {vdd} 1e-9 {vdd} 1.02e-9 0 %g 0 %g {vdd})" % (rise, rise + 20e-12)
    lines = ["detector at offset %.3g ps" % (offset * 1e12), corner.includes(), test_cells(),
             "Vdrv drv 0 {vdd}",
             "Vdut sup 0 {vdd}",
             "Vclk clksrc 0 %s" % clock,
             "Xclk clksrc clk drv 0 drive",
             "Vref refsrc 0 %s" % data,
             "Rref refsrc ref_in {50*rscale}",
             "Xrefbuf ref_in d drv 0 refbuf",
             "Xdut clk d early late sup 0 bbpd",
             "Xbridge0 early drv 0 bridge",
             "Xbridge1 late drv 0 bridge"]
    deck = "\n".join(lines)
    if delvt is not None:
        deck = mismatch(deck, delvt)
    stop = 2500e-12
    vectors = ["v(clk)", "v(d)", "v(early)", "v(late)"]
    return deck + control(stop, 1e-12, vectors, name + ".txt"), stop


def mismatch(deck, delvt):
    """Give every device of the bbpd copy its own threshold offset."""
    text = (spice.BLOCKS / "bbpd.sp").read_text()
    out = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Nm") and "nfin=" in line:
            line = line.replace("nfin=", "delvtrand=%.6f nfin=" % delvt[fields[0]], 1)
        out.append(line.replace(".subckt bbpd ", ".subckt bbpd_mm ")
                   .replace(".ends bbpd", ".ends bbpd_mm"))
    return deck.replace("sup 0 bbpd\n", "sup 0 bbpd_mm\n") + "\n" + "\n".join(out) + "\n"


def detector_decision(data, vdd):
    """Decision, pin offset (clk minus d) and clk-to-output delay of one run."""
    time = data["time"]
    level = vdd / 2
    clk = measure.crossings(time, data["v(clk)"], level, "rise")
    d = measure.crossings(time, data["v(d)"], level, "rise")
    if len(clk) != 2 or len(d) != 1:
        raise CheckError("detector: %d clk and %d d edges, need two and one" % (len(clk), len(d)))
    late = data["v(late)"][-1] > level
    early = data["v(early)"][-1] > level
    if late == early:
        raise CheckError("detector: early and late equal")
    settled = "v(late)" if late else "v(early)"
    rise = measure.crossings(time, data[settled], level, "rise")
    rise = rise[rise > clk[1]]
    delay = rise[0] - clk[1] if len(rise) else float("nan")
    return bool(late), float(clk[1] - d[0]), float(delay)


def detector_run(corner, offset, history, cpu, delvt=None, tag=""):
    name = "detector%s" % tag
    deck, stop = detector_deck(corner, offset, history, name, delvt)
    _, _, seconds = run_timed(deck, name, corner.workdir, stop)
    cpu.add(name, seconds)
    data = read(corner.workdir, name, ["v(clk)", "v(d)", "v(early)", "v(late)"])
    return detector_decision(data, corner.vdd)


def detector_threshold(corner, history, cpu, delvt=None, tag=""):
    """Source offsets and pin offsets either side of the decision change."""
    low, high = -20e-12, 30e-12
    late_low, pin_low, _ = detector_run(corner, low, history, cpu, delvt, tag)
    late_high, pin_high, _ = detector_run(corner, high, history, cpu, delvt, tag)
    if late_low or not late_high:
        raise CheckError("detector: no decision change between %g and %g s" % (low, high))
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        late, pin, _ = detector_run(corner, middle, history, cpu, delvt, tag)
        if late:
            high, pin_high = middle, pin
        else:
            low, pin_low = middle, pin
    return low, high, pin_low, pin_high


def metastable_window(hysteresis, delay_far, near, slow_factor=SLOW_FACTOR):
    """Width of the offsets around balance with a slow or history-bound decision.

    near holds (distance from the threshold, slowest decision delay) pairs.
    The delay grows as tau ln(1/distance); the distance at which it reaches
    slow_factor times the delay far from balance is found from the two
    nearest points, and the history span of the threshold is added.
    """
    if len(near) < 2:
        raise CheckError("need two near-threshold decisions for the window")
    (d1, t1), (d2, t2) = sorted(near, reverse=True)[:2]
    if not (d1 > d2 > 0) or not all(math.isfinite(value) for value in (t1, t2, delay_far)):
        raise CheckError("near-threshold decisions are not usable")
    tau = (t2 - t1) / math.log(d1 / d2)
    if tau <= 0:
        raise CheckError("decision does not slow down near balance")
    slow = slow_factor * delay_far
    distance = d1 * math.exp(-(slow - t1) / tau)
    return abs(hysteresis) + 2 * distance, tau


def detector_figures(corner, cpu):
    """Balance, history span, decision delays and metastable window."""
    edges = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {history: pool.submit(detector_threshold, corner, history, cpu, None,
                                        "_" + history)
                   for history in ("low", "high")}
        for history, future in futures.items():
            edges[history] = future.result()
    pins = {history: 0.5 * (item[2] + item[3]) for history, item in edges.items()}
    figures = {"balance": 0.5 * (pins["low"] + pins["high"]),
               "hysteresis": pins["high"] - pins["low"],
               "resolution": max(abs(item[3] - item[2]) for item in edges.values())}

    # decisions well away from balance
    for sign, label, history in ((1, "late", "low"), (-1, "early", "high")):
        late, _, delay = detector_run(corner, sign * 30e-12 + 6e-12, history, cpu,
                                      tag="_" + label)
        if late != (sign > 0) or not math.isfinite(delay):
            raise CheckError("detector: wrong or missing %s decision" % label)
        figures["delay_" + label] = delay
    figures["decision"] = max(figures["delay_late"], figures["delay_early"])

    # regeneration near the threshold, from the slowest decision
    slowest = {}
    for step_ps in (1.0, 0.01):
        for sign, history in ((1, "low"), (-1, "high")):
            low, high = edges[history][:2]
            source = (high if sign > 0 else low) + sign * (step_ps - 0.005) * 1e-12
            late, _, delay = detector_run(corner, source, history, cpu, tag="_near")
            if late != (sign > 0) or not math.isfinite(delay):
                raise CheckError("detector: wrong decision %g ps from threshold" % step_ps)
            print("# %+.2f ps from threshold: %s after %.2f ps"
                  % (sign * step_ps, "late" if late else "early", delay * 1e12))
            slowest[step_ps] = max(slowest.get(step_ps, 0.0), delay)
    window, tau = metastable_window(figures["hysteresis"], figures["decision"],
                                    [(step * 1e-12, delay) for step, delay in slowest.items()])
    figures.update(window=window, tau=tau)
    return figures


def detector_mismatch(corner, cpu, seeds=SEEDS):
    """Threshold of the detector over fixed mismatch seeds."""
    names = [line.split()[0] for line in (spice.BLOCKS / "bbpd.sp").read_text().splitlines()
             if line.startswith("Nm")]
    offsets = []
    for seed in seeds:
        generator = np.random.default_rng(seed)
        delvt = {name: generator.normal(0.0, SIGMA_VT) for name in names}
        _, _, pin_low, pin_high = detector_threshold(corner, "low", cpu, delvt,
                                                     tag="_seed%d" % seed)
        offsets.append(0.5 * (pin_low + pin_high))
    return offsets


# ---------------------------------------------------------------------------
# Reference buffer
# ---------------------------------------------------------------------------

def refbuf_deck(corner, edge, name):
    lines = ["reference buffer with %g ps edges" % (edge * 1e12), corner.includes(), test_cells(),
             "Vdrv drv 0 {vdd}",
             "Vdut sup 0 {vdd}",
             "Vref refsrc 0 %s" % pulse(REF_PERIOD, 0.5e-9, edge),
             "Rref refsrc ref_in {50*rscale}",
             "Xdut ref_in ref sup 0 refbuf",
             "Xload ref ref early late drv 0 bbpd",
             "Xbridge ref drv 0 bridge"]
    stop = 2 * REF_PERIOD + 0.5e-9
    vectors = ["v(ref_in)", "v(ref)", "i(Vdut)"]
    return "\n".join(lines) + control(stop, 1e-12, vectors, name + ".txt"), stop


def refbuf_edges(data, vdd):
    """Rise, fall, delay, duty and power of the buffered reference."""
    time, out = data["time"], data["v(ref)"]
    low = measure.crossings(time, out, 0.2 * vdd, "rise")
    high = measure.crossings(time, out, 0.8 * vdd, "rise")
    fall_high = measure.crossings(time, out, 0.8 * vdd, "fall")
    fall_low = measure.crossings(time, out, 0.2 * vdd, "fall")
    source = measure.crossings(time, data["v(ref_in)"], vdd / 2, "rise")
    middle = measure.crossings(time, out, vdd / 2, "rise")
    if min(len(low), len(high), len(fall_high), len(fall_low), len(source), len(middle)) < 2:
        raise CheckError("reference edges missing")
    window = time >= source[0]
    span = time[window][-1] - time[window][0]
    current = -np.trapezoid(data["i(Vdut)"][window], time[window]) / span
    return {"rise": high[1] - low[1], "fall": fall_low[1] - fall_high[1],
            "delay": middle[1] - source[1],
            "duty": measure.duty_cycle(time[window], out[window], vdd / 2),
            "power": current * vdd}


def refbuf_figures(corner, cpu, edges=(20e-12, 50e-12)):
    jobs = []
    for edge in edges:
        name = "refbuf%d" % round(edge * 1e12)
        deck, stop = refbuf_deck(corner, edge, name)
        jobs.append((deck, name, corner.workdir, stop))
    results = {}
    for (_, name, _, _), (_, _, seconds), edge in zip(jobs, run_many_timed(jobs, 2), edges):
        cpu.add(name, seconds)
        results[edge] = refbuf_edges(read(corner.workdir, name, ["v(ref_in)", "v(ref)", "i(Vdut)"]),
                                     corner.vdd)
    return results


def divider_runs(corner, cpu, cases=DIVIDER_CASES, fb_periods=FB_PERIODS):
    jobs, keys = [], []
    for frequency, programs in cases:
        name = "divider_%dmhz" % round(frequency / 1e6)
        deck, stop, release = divider_deck(corner, frequency, programs, name, fb_periods)
        jobs.append((deck, name, corner.workdir, stop))
        keys.append((frequency, programs, release, name))
    measured = []
    for (frequency, programs, release, name), (_, _, seconds) in zip(keys, run_many_timed(jobs, 2)):
        cpu.add(name, seconds)
        measured.append((frequency, divider_result(corner, name, programs, release, fb_periods)))
    return measured


def divider_fmax(corner, cpu, frequencies=(8.0e9, 9.0e9, 10.0e9), programs=(4, 10)):
    """Highest of the input frequencies, taken in order, that divides right."""
    best = None
    for frequency in frequencies:
        name = "fmax_%dmhz" % round(frequency / 1e6)
        deck, stop, release = divider_deck(corner, frequency, programs, name)
        _, _, seconds = run_timed(deck, name, corner.workdir, stop)
        cpu.add(name, seconds)
        if not divides_right(divider_result(corner, name, programs, release)):
            break
        best = frequency
    if best is None:
        raise CheckError("divider fails at %.3g GHz" % (frequencies[0] / 1e9))
    return best


# ---------------------------------------------------------------------------
# DCO tuning curves and proportional bank
# ---------------------------------------------------------------------------

def phase_cpu(function, *args):
    """Run one measurement phase and return (result, CPU seconds of its runs).

    The dco bench's runs are waited for inside its own thread pool, so the
    phase is timed by the change of this process's child usage, with no
    other ngspice run of this process alive meanwhile.
    """
    before = os.times()
    result = function(*args)
    after = os.times()
    return result, ((after.children_user - before.children_user)
                    + (after.children_system - before.children_system))


def measure_curves(corner, bands=range(BANDS), codes=CURVE_CODES):
    """Fit f = 1 / (a + b code) of each band from the dco bench's staircase."""
    bands = list(bands)
    results = dco_bench.run_curves(corner, "model_curve", bands, codes, CURVE_SETTLE, CURVE_CYCLES,
                                   STEP_SETTLE, CURVE_CYCLES)
    fits = {}
    for band in bands:
        points = [results[(band, code, 0)] for code in codes]
        fits[band] = dcofit.fit_band(codes, [point[0] for point in points],
                                     [point[1] for point in points])
    return fits, results


# ---------------------------------------------------------------------------
# Band rule for the model bench
# ---------------------------------------------------------------------------

# The low band bits' step grows with the ring's speed, because each open
# unit still loads the ring through its 10 kOhm hold resistor, so plain
# superposition of single bits misses by up to 646 LSB. Chunk ends are
# measured instead, and the inner bands of one chunk near 5.75 GHz.
CHUNK_SIZE       = 8
TOP_BAND         = BANDS - 1
ANCHOR_TARGET    = 5.75e9
CHECK_TARGETS    = (5.0e9, 6.5e9)
RULE_LIMIT_LSB   = 128.0
RULE_LIMIT_PCT   = 4.0


def chunk_ends(size=CHUNK_SIZE):
    return sorted(set(range(0, BANDS, size)) | {TOP_BAND})


def anchor_chunk(band, size=CHUNK_SIZE):
    """Chunk whose inner bands are measured, never the last (it has no top end)."""
    if not 0 <= band < BANDS:
        raise CheckError("band %d out of range" % band)
    return min(band // size, (BANDS - 1) // size - 1)


def nearest_band(fits, target, bands=None):
    """Band whose mid-scale frequency lies nearest target, among bands."""
    bands = sorted(fits if bands is None else bands)
    if not bands:
        raise CheckError("no band to choose from")
    return min(bands, key=lambda band: (abs(float(fits[band].frequency(FINE_MIDDLE)) - target), band))


def check_bands(fits, measured, targets=CHECK_TARGETS):
    """Bands held out of the rule: at each target, the band nearest it that
    was not measured for the rule."""
    free = [band for band in range(BANDS) if band not in measured]
    return sorted({nearest_band(fits, target, free) for target in targets})


def chunk_periods(periods, anchor, size=CHUNK_SIZE):
    """Period of every band at one fine code from the measured bands.

        T(s h + l) = T(s h) + w(l) [T(s h + s) - T(s h)]
        w(l)       = [T(s g + l) - T(s g)] / [T(s g + s) - T(s g)]

    with s the chunk size and g the anchor chunk. The last chunk ends at
    band 63, one short of a whole chunk, so its share is w(l) / w(s - 1).
    periods maps a band to its measured period.
    """
    needed = chunk_ends(size) + [anchor * size + l for l in range(1, size)]
    missing = [band for band in needed if band not in periods]
    if missing:
        raise CheckError("band rule needs bands %s" % missing)
    values = [periods[band] for band in needed]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise CheckError("band rule needs positive, finite periods")
    low, high = periods[anchor * size], periods[anchor * size + size]
    if not high < low:
        raise CheckError("band %d is not faster than band %d" % (anchor * size + size, anchor * size))
    share = [0.0] + [(periods[anchor * size + l] - low) / (high - low) for l in range(1, size)]
    result = []
    for band in range(BANDS):
        start, inner = band - band % size, band % size
        end = start + size
        if end > TOP_BAND:
            end, weight = TOP_BAND, share[inner] / share[TOP_BAND - start]
        else:
            weight = share[inner]
        result.append(periods[start] + weight * (periods[end] - periods[start]))
    return result


def rule_fits(results, anchor, codes=CURVE_CODES):
    """BandFit of every band from the rule's periods at each code."""
    columns = []
    for code in codes:
        periods = {band: 1.0 / item[0] for (band, fine, _), item in results.items() if fine == code}
        columns.append(chunk_periods(periods, anchor))
    return {band: dcofit.fit_band(codes, [1.0 / column[band] for column in columns])
            for band in range(BANDS)}


def rule_error(fits, measured, codes=CURVE_CODES):
    """Worst miss of the rule at the measured check bands.

    Returns (lsb, band, pct, band): the largest period miss over the codes
    in fine LSB of the measured band, and the largest slope miss in
    percent, each with its band.
    """
    if not measured:
        raise CheckError("no check band for the band rule")
    worst_lsb, worst_pct = {}, {}
    for band, fit in measured.items():
        if band not in fits:
            raise CheckError("band rule has no curve for band %d" % band)
        misses = [abs(fits[band].a + fits[band].b * code - fit.a - fit.b * code) for code in codes]
        worst_lsb[band] = max(misses) / abs(fit.b)
        worst_pct[band] = 100.0 * abs(fits[band].b / fit.b - 1.0)
    lsb, lsb_band = measure.worst(worst_lsb, "max")
    pct, pct_band = measure.worst(worst_pct, "max")
    return lsb, lsb_band, pct, pct_band


def bank_pins():
    """Proportional bank bits of the DCO, most significant first."""
    pins = [pin for pin in dco_bench.CODE_PINS if pin.startswith("prop")]
    if not pins:
        raise CheckError("the DCO has no proportional bank pins")
    return pins


def bank_settings(bits, single_bits=True):
    """Bank codes that measure each bit alone and the whole bank.

    Without single_bits only code 0 and the whole bank are run, which is
    all that the unit needs.
    """
    full = (1 << bits) - 1
    if not single_bits:
        return [0, full]
    settings = [0] + [1 << bit for bit in range(bits)]
    if bits > 1:
        settings.append(full)
    return settings


def bank_stop(corner, band, period=None):
    """Stop time of one bank run, from its band's fitted period if known.

    The dco bench's stop allows for a rough period estimate, which runs 6 to
    12 % long, and adds a fifth on top, so a quarter of each run went unread.
    The ring's first edge comes about two thirds of a period after the
    start, and the last edge read lands near 18.7 periods.
    """
    cycles = BANK_SETTLE + BANK_CYCLES
    if period is None:
        period = dco_bench.estimated_period(corner, band) * dco_bench.TIME_MARGIN
        return float("%.4g" % ((cycles + 1) * period))
    if not period > 0:
        raise CheckError("band %d: fitted period %s is not positive" % (band, period))
    return float("%.4g" % ((cycles + BANK_TAIL) * period))


def bank_deck(corner, title, runs, periods):
    """One deck of bank runs, each a transient of its own from the operating point.

    The dco bench's deck with each stop from bank_stop. The time step stays
    the dco bench's, so that a run's waveform is the same up to its stop.
    """
    return dco_bench.deck(corner, title, runs, BANK_SETTLE + BANK_CYCLES,
                          lambda band: bank_stop(corner, band, periods.get(band)))


def measure_bank(corner, bands, settings, fine=FINE_MIDDLE, periods=None):
    """Frequency, its error and power of each (band, fine, setting) run.

    periods holds the fitted period of a band at fine, where known.
    """
    periods = periods or {}
    runs = [(band, fine, setting) for band in bands for setting in settings]
    jobs, stops = [], []
    for number, group in enumerate(dco_bench.grouped(runs, 2 * BANDS_PER_DECK)):
        name = "model_bank_%02d" % number
        text, stop = bank_deck(corner, "dco bench model_bank %d" % number, group, periods)
        jobs.append((text, name, corner.workdir, stop[-1]))
        stops.append(stop)
    for (figures, _), stop, (_, name, _, _) in zip(dco_bench.run_decks(jobs), stops, jobs):
        for index, wanted in enumerate(stop):
            end = figures.get("tran_end_%d" % index)
            if end is None or end < wanted * (1 - 1e-6):
                raise spice.SimulationError("%s run %d stopped at %s of %g s" % (name, index, end, wanted))
    return {run: dco_bench.measure_run(corner, run, BANK_SETTLE, BANK_CYCLES) for run in runs}


def unit_step(settings, frequencies, errors):
    """Period step of one bank unit from the runs of one band.

    The period change of each setting against setting 0 is fitted as
    units times the setting by weighted least squares. Returns the unit
    (s, positive when a higher code is faster), its standard error, and the
    step of each single bit in units of the fitted unit times its weight.
    """
    settings = list(settings)
    frequencies = np.asarray(frequencies, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(settings) != len(frequencies) or len(settings) != len(errors):
        raise CheckError("one frequency and error per bank setting")
    if 0 not in settings or len(settings) < 2:
        raise CheckError("bank settings need 0 and at least one more")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise CheckError("bank frequencies must be positive")
    periods = 1 / frequencies
    period_errors = errors / frequencies ** 2
    zero = settings.index(0)
    codes, steps, sigmas = [], [], []
    for index, setting in enumerate(settings):
        if setting == 0:
            continue
        codes.append(setting)
        steps.append(periods[zero] - periods[index])
        sigmas.append(max(math.hypot(period_errors[zero], period_errors[index]), 1e-21))
    codes, steps, sigmas = (np.array(values, dtype=float) for values in (codes, steps, sigmas))
    weights = 1 / sigmas ** 2
    unit = float(np.sum(weights * codes * steps) / np.sum(weights * codes ** 2))
    error = float(1 / math.sqrt(np.sum(weights * codes ** 2)))
    if unit <= 0:
        raise CheckError("a higher bank code does not make the DCO faster")
    weight = {}
    for code, step, sigma in zip(codes, steps, sigmas):
        if int(code) & (int(code) - 1) == 0:
            weight[int(code)] = (float(step / (code * unit)), float(sigma / (code * unit)))
    return unit, error, weight


ZERO_SIGMAS = 3


def bank_bit_weight(samples, bit):
    """Weight of one bank bit in units, and its standard error, over bands.

    samples holds the (weight, error) that unit_step gives for the bit's
    own code at each band. A bit whose switch never closes reads zero
    within its error, and can read a little below it, so a mean below zero
    by less than ZERO_SIGMAS errors is taken as zero. A mean further below
    zero is a faulty measurement.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 2 or not len(samples):
        raise CheckError("need (weight, error) pairs for bit %d" % bit)
    if not np.all(np.isfinite(samples)) or np.any(samples[:, 1] < 0):
        raise CheckError("bit %d weights must be finite with non-negative errors" % bit)
    scale = float(1 << bit)
    weight = scale * float(np.mean(samples[:, 0]))
    error = scale * float(np.sqrt(np.sum(samples[:, 1] ** 2))) / len(samples)
    if weight < 0:
        if weight < -ZERO_SIGMAS * error:
            raise CheckError("bit %d steps the DCO slower, %.3g units against an error of %.3g"
                             % (bit, weight, error))
        weight = 0.0
    return weight, error


def bank_targets_bands(fits, targets=BANK_TARGETS):
    return sorted({dcofit.preset(fits, target)[0] for target in targets})


# ---------------------------------------------------------------------------
# Fitted model
# ---------------------------------------------------------------------------

BANK_BITS   = 4
FIT_SCALARS = ("divider_ps", "balance_ps", "decision_ps", "window_ps", "refbuf_ps",
               "refbuf_duty_pct", "start_cycles", "noise_ps", "unit_ratio") + tuple(
    "bank_weight_%d" % bit for bit in range(BANK_BITS))


@dataclass
class ModelFit:
    """Every figure that the behavioural loop takes from the block runs.

    Periods and delays are in seconds. The DCO period at band b, fine code
    c and bank code s is a[b] + b[b] c - unit[b] w(s), where w(s) sums the
    measured weights (in units) of the bits set in s. bank arguments below
    are in units, so a cell toggling between 0 and s centres on w(s)/2.
    """
    corner: str
    a: list
    b: list
    unit: list
    divider: float
    balance: float
    decision: float
    window: float
    refbuf: float
    refbuf_duty: float
    start_cycles: int
    noise: float = NOISE_RMS
    unit_ratio: float = 0.0
    weights: list = field(default_factory=lambda: [float(1 << bit) for bit in range(BANK_BITS)])
    run: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("a", "b", "unit"):
            values = getattr(self, name)
            if len(values) != BANDS or not all(math.isfinite(value) for value in values):
                raise CheckError("%s must hold %d finite values" % (name, BANDS))
        if any(value >= 0 for value in self.b):
            raise CheckError("every band's period must fall with the fine code")
        if any(value < 0 for value in self.unit):
            raise CheckError("a bank unit must make the DCO faster")
        for name in ("divider", "balance", "decision", "window", "refbuf", "noise"):
            if not math.isfinite(getattr(self, name)):
                raise CheckError("%s is not a number" % name)
        if self.start_cycles < 1:
            raise CheckError("start count must be at least one cycle")
        if len(self.weights) != BANK_BITS or not all(math.isfinite(w) and w >= 0 for w in self.weights):
            raise CheckError("need %d finite, non-negative bank bit weights" % BANK_BITS)

    def bank_units(self, code):
        """Units of bank code code, from the weights of its bits."""
        code = int(code)
        if not 0 <= code < 1 << BANK_BITS:
            raise CheckError("bank code %d out of range" % code)
        return sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)

    def period(self, band, fine, bank=0.0):
        return self.a[band] + self.b[band] * fine - self.unit[band] * bank

    def frequency(self, band, fine, bank=0.0):
        return 1.0 / self.period(band, fine, bank)

    def lsb(self, band, fine=FINE_MIDDLE):
        """Frequency step of one fine code at fine (Hz)."""
        return abs(self.b[band]) * self.frequency(band, fine) ** 2

    def code(self, target, band, bank=0.0):
        """Fine code, with fraction, that gives target at a mean bank code."""
        return (1.0 / target - self.a[band] + self.unit[band] * bank) / self.b[band]

    def preset(self, target, bank=0.0):
        """Band whose code for target lies nearest mid-scale, and that code."""
        middle = (dcofit.FINE_CODES - 1) / 2.0
        best = None
        for band in range(BANDS):
            code = self.code(target, band, bank)
            if 0 <= code <= dcofit.FINE_CODES - 1:
                if best is None or abs(code - middle) < abs(best[1] - middle):
                    best = (band, code)
        if best is None:
            raise CheckError("no band reaches %.6g Hz" % target)
        return best

    def model_card(self, name, **extra):
        """ngspice .model line of the Verilog-A DCO with the band tables."""
        values = []
        for prefix, table in (("a", self.a), ("b", self.b), ("u", self.unit)):
            values += ["%s_%02d=%.9e" % (prefix, band, value) for band, value in enumerate(table)]
        values += ["w_%d=%.6f" % (bit, weight) for bit, weight in enumerate(self.weights)]
        values += ["%s=%s" % (key, value) for key, value in extra.items()]
        lines = [".model %s dco" % name]
        for start in range(0, len(values), 4):
            lines.append("+ " + " ".join(values[start:start + 4]))
        return "\n".join(lines)

    # -- files ------------------------------------------------------------

    def scalars(self):
        return {"divider_ps": self.divider * 1e12, "balance_ps": self.balance * 1e12,
                "decision_ps": self.decision * 1e12, "window_ps": self.window * 1e12,
                "refbuf_ps": self.refbuf * 1e12, "refbuf_duty_pct": self.refbuf_duty,
                "start_cycles": self.start_cycles, "noise_ps": self.noise * 1e12,
                "unit_ratio": self.unit_ratio,
                **{"bank_weight_%d" % bit: weight for bit, weight in enumerate(self.weights)}}

    def write_csv(self, path):
        with open(path, "w", newline="") as handle:
            handle.write("# corner %s\n" % self.corner)
            for key, value in sorted(self.run.items()):
                handle.write("# %s %s\n" % (key, value))
            writer = csv.writer(handle)
            writer.writerow(["item", "band", "value"])
            for name, value in self.scalars().items():
                writer.writerow([name, "", "%.9g" % value])
            for band in range(BANDS):
                writer.writerow(["a_ps", band, "%.9g" % (self.a[band] * 1e12)])
                writer.writerow(["b_ps", band, "%.9g" % (self.b[band] * 1e12)])
                writer.writerow(["unit_ps", band, "%.9g" % (self.unit[band] * 1e12)])

    @classmethod
    def read_csv(cls, path):
        """Read a fit written by write_csv, refusing a missing or garbled item."""
        path = Path(path)
        if not path.is_file():
            raise CheckError("%s: no such file" % path)
        run, rows = {}, []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip():
                continue
            if line.startswith("#"):
                parts = line[1:].split(None, 1)
                if len(parts) != 2:
                    raise CheckError("%s line %d: garbled comment" % (path, number))
                run[parts[0]] = parts[1].strip()
                continue
            rows.append((number, line))
        if "corner" not in run:
            raise CheckError("%s: no corner line" % path)
        if not rows or rows[0][1].strip() != "item,band,value":
            raise CheckError("%s: header 'item,band,value' missing" % path)
        scalars, tables = {}, {"a_ps": {}, "b_ps": {}, "unit_ps": {}}
        for number, line in rows[1:]:
            fields = next(csv.reader([line]))
            if len(fields) != 3:
                raise CheckError("%s line %d: %d fields, need 3" % (path, number, len(fields)))
            item, band, text = fields
            try:
                value = float(text)
            except ValueError:
                raise CheckError("%s line %d: '%s' is not a number" % (path, number, text)) from None
            if not math.isfinite(value):
                raise CheckError("%s line %d: value is not finite" % (path, number))
            if item in tables:
                if not band.isdigit() or not 0 <= int(band) < BANDS:
                    raise CheckError("%s line %d: band '%s'" % (path, number, band))
                if int(band) in tables[item]:
                    raise CheckError("%s line %d: %s of band %s repeated" % (path, number, item, band))
                tables[item][int(band)] = value
            elif item in FIT_SCALARS and band == "":
                if item in scalars:
                    raise CheckError("%s line %d: %s repeated" % (path, number, item))
                scalars[item] = value
            else:
                raise CheckError("%s line %d: unknown item '%s'" % (path, number, item))
        missing = [name for name in FIT_SCALARS if name not in scalars]
        for item, table in tables.items():
            missing += ["%s band %d" % (item, band) for band in range(BANDS) if band not in table]
        if missing:
            raise CheckError("%s: missing %s" % (path, ", ".join(missing[:6])))
        corner = run.pop("corner")
        return cls(corner=corner,
                   a=[tables["a_ps"][band] * 1e-12 for band in range(BANDS)],
                   b=[tables["b_ps"][band] * 1e-12 for band in range(BANDS)],
                   unit=[tables["unit_ps"][band] * 1e-12 for band in range(BANDS)],
                   divider=scalars["divider_ps"] * 1e-12, balance=scalars["balance_ps"] * 1e-12,
                   decision=scalars["decision_ps"] * 1e-12, window=scalars["window_ps"] * 1e-12,
                   refbuf=scalars["refbuf_ps"] * 1e-12, refbuf_duty=scalars["refbuf_duty_pct"],
                   start_cycles=int(round(scalars["start_cycles"])),
                   noise=scalars["noise_ps"] * 1e-12, unit_ratio=scalars["unit_ratio"],
                   weights=[scalars["bank_weight_%d" % bit] for bit in range(BANK_BITS)], run=run)


def band_tables(fits, ratio):
    """Per-band a, b and bank unit for all bands, the unit as ratio x |b|.

    Bands without a fit of their own take the nearest fitted band's curve.
    """
    if not fits:
        raise CheckError("no band fits")
    if not ratio > 0:
        raise CheckError("bank unit ratio must be positive")
    fitted = sorted(fits)
    a, b, unit = [], [], []
    for band in range(BANDS):
        nearest = min(fitted, key=lambda item: (abs(item - band), item))
        a.append(fits[nearest].a)
        b.append(fits[nearest].b)
        unit.append(ratio * abs(fits[nearest].b))
    return a, b, unit
