# ===========================================================================
# spinebench.py   jitter amplification, duty cycle and power of the spine
# ===========================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mamspineclock import measure, spice, waveform

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CLOCK_GHZ        = [5.0, 5.5, 6.0, 6.5]
TONE_BINS        = [1, 3, 5, 7, 9, 11, 13, 15]     # whole periods in the window
TONE_GRID        = 32
TONE_PS          = 0.5                             # each tone, peak
WINDOW_CYCLES    = 32
WARM_CYCLES      = 4                               # power-up settled to 0.0002 of JA
TAIL_PS          = 10                              # past the cycle that the output window lags
STEP_PS          = 0.5                             # resolves 0.001 of JA near unity at ff
SOURCE_OHM       = 200
EDGE_GAIN        = 4                               # tanh slope of the source
STAGE_PFIN       = 6                               # DCO output row stand-in
STAGE_NFIN       = 4
TAP_FF           = 4
REQUEST_OHM      = 1000
POWER_GHZ        = 6.5

SEEDS            = list(range(1, 41))
SIGMA_VT         = 0.010
DUTY_CYCLES      = 4
DUTY_START_PS    = 800
RAMP_PS          = 20
DUTY_STEP_PS     = 1.0
DUTY_GHZ         = {"5p0": 5.0, "6p5": 6.5}
DUTY_VECTORS     = ["v(rx_p)", "v(rx_n)", "v(far_p)", "v(far_n)", "v(dco)", "v(vring)"]
FINE_MID         = 512
PROBE_BANDS      = [32, 56]
PROBE_ROUNDS     = 4
PROBE_PS         = 2000
PROBE_SETTLE_PS  = 300

WORKERS          = 2


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Spine under test
# ---------------------------------------------------------------------------

def spine_lines(source, rail, supply):
    """Splitter to far-end receivers, gate enabled, requests on resistors."""
    return """
Xspl     %(src)s  %(rail)s  split_p  split_n  %(sup)s  0  splitter
Xgate    split_p  split_n  en_req  regen_req  gate_p  gate_n  regen_en  %(sup)s  0  gate
Xdrv     gate_p   gate_n   line_p  line_n  %(sup)s  0  spine_driver
Xlinep   line_p   far_p    0  spine_line
Xlinen   line_n   far_n    0  spine_line
Xpair    far_p    far_n    regen_en  %(sup)s  0  farend_pair
Xrxp     far_p    rx_p     %(sup)s  0  farend_rx
Xrxn     far_n    rx_n     %(sup)s  0  farend_rx
Ctapp    rx_p     0  {%(tap)gf*cscale}
Ctapn    rx_n     0  {%(tap)gf*cscale}
Ren      %(sup)s  en_req     %(req)d
""" % {"src": source, "rail": rail, "sup": supply, "tap": TAP_FF, "req": REQUEST_OHM}


def run_timed(jobs):
    """Run (deck, name, folder, stop) jobs, WORKERS at a time: [(figures, log, CPU s)]."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(spice.run_deck_timed, *job) for job in jobs]
        return [future.result() for future in futures]


def deck_speed(stops, seconds):
    """CPU seconds a simulated nanosecond over a group of runs."""
    stops = np.asarray(stops, dtype=float)
    seconds = np.asarray(seconds, dtype=float)
    if stops.shape != seconds.shape or not len(stops):
        raise BenchError("%d stop times for %d CPU times" % (len(stops), len(seconds)))
    if not (np.all(np.isfinite(stops)) and np.all(np.isfinite(seconds))) \
            or np.any(stops <= 0) or np.any(seconds < 0):
        raise BenchError("stop or CPU time is not a positive number")
    return float(np.sum(seconds) / (np.sum(stops) * 1e9))


def whole_ps(seconds):
    # tran_end is echoed to six digits, so the stop time must fit in them
    return np.ceil(seconds / 1e-12) * 1e-12


def supply_ramp(name, node):
    return "%-8s %s  0  pwl(0 0 %gp {vdd})\n" % (name, node, RAMP_PS)


def rail_ramp(name, node):
    return "%-8s %s  0  pwl(0 0 %gp {vrail})\n" % (name, node, RAMP_PS)


def regen_line(regen, supply):
    return "Rregen   %s  regen_req  %d\n" % (supply if regen else "0", REQUEST_OHM)


def control(name, vectors, before="", after=""):
    return """
.options method=trap
.control
set wr_singlescale
set wr_vecnames
%s
run
%s
wrdata %s.txt %s
%s
.endc
.end
""" % (before, after, name, " ".join(vectors), spice.tran_end_lines())


# ---------------------------------------------------------------------------
# Jitter transfer
# ---------------------------------------------------------------------------

def jitter_deck(corner, clock_hz, regen, name, rail=None, path=None, includes=None):
    """Spine under sinusoidal phase modulation, from a stand-in DCO output row.

    The stand-in row and the splitter's rail side run from sources at the
    ring rail's level, which the DCO probes measure (ring_rail). path and
    includes put another spine, from the splitter on, behind the source.
    """
    if rail is None:
        rail = ring_rail(corner)
    if path is None:
        path = spine_lines("dco", "vsr", "vsp")
    if includes is None:
        includes = corner.includes()
    period = 1.0 / clock_hz
    stop = whole_ps((WARM_CYCLES + WINDOW_CYCLES + 1) * period + TAIL_PS * 1e-12)
    omega = 2 * np.pi * clock_hz
    phase = " + ".join("%.6e*sin(%.10e*time + %.3f)"
                       % (TONE_PS * 1e-12, omega * bin_ / TONE_GRID, 0.7 * index)
                       for index, bin_ in enumerate(TONE_BINS))
    window = (WARM_CYCLES * period, (WARM_CYCLES + WINDOW_CYCLES) * period)

    # The supplies ramp from zero and the run skips the operating point. The
    # source starts near its threshold, which leaves the latches and coupled
    # pairs near balance, and at ff, 0.735 V, -40 C with passives at +20 %
    # Newton reached NaN from there. The warm-up cycles cover the power-up.
    deck = """* spine jitter transfer at %(ghz).2f GHz, far-end pair %(mode)s
%(inc)s
.param vrail=%(rail).6g
%(supply)sBclk     clk   0  V = {vrail}/2*(1 + tanh(%(gain)g*sin(%(omega).10e*(time + %(phase)s))))
Rclk     clk   clk_r  %(ohm)d
Nmp0     dco   clk_r  vsrc  vsrc  pmos_lvt  nfin=%(pfin)d
Nmn0     dco   clk_r  0     0     nmos_lvt  nfin=%(nfin)d
Cdco     dco   0  {0.15f*cscale}
%(spine)s%(regen)s
.tran %(step)gp %(stop).6e 0 %(step)gp uic
""" % {"ghz": clock_hz / 1e9, "mode": "on" if regen else "off", "inc": includes,
       "rail": rail,
       "supply": (rail_ramp("Vsrc", "vsrc") + rail_ramp("Vsrail", "vsr")
                  + supply_ramp("Vspine", "vsp")),
       "gain": EDGE_GAIN, "omega": omega, "phase": phase, "ohm": SOURCE_OHM,
       "pfin": STAGE_PFIN, "nfin": STAGE_NFIN, "spine": path,
       "regen": regen_line(regen, "vsp"), "step": STEP_PS, "stop": stop}
    measures = ("meas tran spine_current avg i(vspine) from=%.6e to=%.6e\n"
                "echo \"spine_current_a = $&spine_current\"\n"
                "meas tran rail_current avg i(vsrail) from=%.6e to=%.6e\n"
                "echo \"rail_current_a = $&rail_current\"" % (window + window))
    deck += control(name, ["v(clk)", "v(rx_p)", "v(rx_n)"], after=measures)
    return deck, stop


def spine_power(figures, vdd, rail):
    """Spine path power (W) from its vdd and rail supply currents."""
    for key in ("spine_current_a", "rail_current_a"):
        if key not in figures:
            raise BenchError("no %s in the jitter run" % key)
    return -(figures["spine_current_a"] * vdd + figures["rail_current_a"] * rail)


def edges_in_window(time, value, level, start, stop, cycles):
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    falls = falls[(falls >= start) & (falls < stop)]
    if abs(len(rises) - cycles) > 1 or abs(len(falls) - cycles) > 1:
        raise BenchError("%d rises and %d falls in a window of %d cycles"
                         % (len(rises), len(falls), cycles))
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    order = np.argsort(edges)
    return edges[order], rising[order]


def jitter_result(corner, clock_hz, name):
    data = waveform.read_wrdata(corner.workdir / name / ("%s.txt" % name), ["v(clk)", "v(rx_p)", "v(rx_n)"])
    period = 1.0 / clock_hz
    tones = [clock_hz * bin_ / TONE_GRID for bin_ in TONE_BINS]
    start = WARM_CYCLES * period
    stop = start + WINDOW_CYCLES * period
    level = corner.vdd / 2

    # The source swings to the ring rail, so it is read at its own midpoint.
    # the output window is shifted by about one spine delay
    warm = data["time"] >= start
    source_level = 0.5 * (np.max(data["v(clk)"][warm]) + np.min(data["v(clk)"][warm]))
    edges, rising = edges_in_window(data["time"], data["v(clk)"], source_level, start, stop, WINDOW_CYCLES)
    amplitude_in = measure.tone_amplitudes(edges, rising, tones, period)
    if np.any(amplitude_in < 0.5 * TONE_PS * 1e-12):
        raise BenchError("%s: source tones not found" % name)
    gains = []
    for vector in ("v(rx_p)", "v(rx_n)"):
        delay = measure.crossings(data["time"], data[vector], level, "rise")
        delay = delay[delay >= start][0] - start

        # An edge past the last sample would drop out of the window unseen,
        # since the edge count may be one off.
        if data["time"][-1] < stop + delay + STEP_PS * 1e-12:
            raise BenchError("%s ends at %.6g s, before its %s window closes at %.6g s"
                             % (name, data["time"][-1], vector, stop + delay))
        edges, rising = edges_in_window(data["time"], data[vector], level, start + delay,
                                        stop + delay, WINDOW_CYCLES)
        gains.append(measure.tone_amplitudes(edges, rising, tones, period) / amplitude_in)
    return np.max(gains, axis=0)


# ---------------------------------------------------------------------------
# Duty cycle under mismatch, transistor DCO
# ---------------------------------------------------------------------------

def subcircuits(text):
    """Devices and instances of every subcircuit in a netlist."""
    cells = {}
    current = None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(fields[1].lower(), {"devices": [], "instances": []})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("n"):
            current["devices"].append(keyword)
        elif current is not None and keyword.startswith("x"):
            cell = [field for field in fields[1:] if "=" not in field][-1].lower()
            current["instances"].append((keyword, cell))
    return cells


def device_paths(cells, instances, prefix=""):
    paths = []
    for instance, cell in instances:
        if cell not in cells:
            raise BenchError("no subcircuit %s in the netlist" % cell)
        path = prefix + instance + "."
        paths += [path + device for device in cells[cell]["devices"]]
        paths += device_paths(cells, cells[cell]["instances"], path)
    return paths


def dco_lines(band):
    """Bias, DCO with its codes on resistors, and the out and tap loads."""
    pins = ["band%d" % bit for bit in range(5, -1, -1)] + ["fine%d" % bit for bit in range(9, -1, -1)]
    levels = [(band >> bit) & 1 for bit in range(5, -1, -1)] + [(FINE_MID >> bit) & 1 for bit in range(9, -1, -1)]
    lines = ["Rbiasen  vsup  bias_en  %d" % REQUEST_OHM,
             "Xbias    bias_en  vbp  vsup  0  bias"]
    lines += ["Rcode_%s  %s  %s  %d" % (pin, "vsup" if level else "0", pin, REQUEST_OHM)
              for pin, level in zip(pins, levels)]
    props = ["prop%d" % bit for bit in range(3, -1, -1)]
    lines += ["R%-7s 0  %s  %d" % (pin, pin, REQUEST_OHM) for pin in props]
    lines += ["Xdco     vbp  %s  %s  dco  tap  vring  vsup  0  dco" % ("  ".join(pins), "  ".join(props)),
              "Ctap     tap  0  {0.15f*cscale}"]
    return "\n".join(lines) + "\n"


# The supply ramps from zero so that the ring leaves its metastable
# operating point on the first step.
SUPPLY_RAMP = supply_ramp("Vsup", "vsup")


def probe_deck(corner, band, name):
    stop = PROBE_PS * 1e-12
    deck = """* DCO probe, band %d
%s
%s%sXspl     dco  vring  split_p  split_n  vsup  0  splitter
.tran %gp %.6e uic
""" % (band, corner.includes(), SUPPLY_RAMP, dco_lines(band), DUTY_STEP_PS, stop)
    return deck + control(name, ["v(dco)", "v(vring)"]), stop


def probe_periods(corner, folder, bands, periods, rails):
    """Add the DCO period and the mean ring rail of each new band."""
    bands = sorted(set(bands) - set(periods))
    jobs = []
    for band in bands:
        deck, stop = probe_deck(corner, band, "probe_band%d" % band)
        jobs.append((deck, "probe_band%d" % band, folder / ("probe_band%d" % band), stop))
    spice.run_many(jobs, WORKERS)
    for band in bands:
        data = waveform.read_wrdata(folder / ("probe_band%d" % band) / ("probe_band%d.txt" % band),
                                    ["v(dco)", "v(vring)"])
        keep = data["time"] >= PROBE_SETTLE_PS * 1e-12
        rails[band] = float(np.mean(data["v(vring)"][keep]))
        rises = measure.crossings(data["time"][keep], data["v(dco)"][keep], rails[band] / 2, "rise")
        periods[band] = 1.0 / measure.frequency(rises)


def duty_bands(corner, folder, rails=None):
    """Probed bands nearest the duty frequencies, found by secant steps.

    The ring period falls with the band code but not in a straight line,
    so each step interpolates between the two probed bands nearest in period.
    rails, when given, gets the mean ring rail of every probed band.
    """
    periods = {}
    rails = {} if rails is None else rails
    probe_periods(corner, folder, PROBE_BANDS, periods, rails)
    targets = [1e-9 / ghz for ghz in DUTY_GHZ.values()]
    for _ in range(PROBE_ROUNDS):
        estimates = set()
        for target in targets:
            low, high = sorted(sorted(periods, key=lambda band: abs(periods[band] - target))[:2])
            slope = (periods[high] - periods[low]) / (high - low)
            if slope >= 0:
                raise BenchError("DCO period does not fall with the band code")
            estimates.add(int(min(63, max(0, round(low + (target - periods[low]) / slope)))))
        if estimates <= set(periods):
            break
        probe_periods(corner, folder, estimates, periods, rails)
    return {label: min(periods, key=lambda band: abs(periods[band] - 1e-9 / ghz))
            for label, ghz in DUTY_GHZ.items()}


_RAILS = {}


def ring_rail(corner):
    """Mean ring rail at the band nearest 6.5 GHz, probed once a run folder."""
    key = str(corner.workdir)
    if key not in _RAILS:
        rails = {}
        bands = duty_bands(corner, corner.workdir, rails)
        _RAILS[key] = rails[bands["6p5"]]
    return _RAILS[key]


def seed_offsets(seed, paths):
    """Threshold offset of every device, fixed by the seed."""
    shifts = np.random.default_rng(seed).normal(0.0, SIGMA_VT, len(paths))
    return list(zip(paths, shifts))


def duty_deck(corner, band, name, offsets, title):
    stop = whole_ps(DUTY_START_PS * 1e-12 + (DUTY_CYCLES + 1) / 4.5e9)
    alters = "\n".join("alter @n.%s[delvtrand] = %.6f" % (path, shift) for path, shift in offsets)
    deck = """* spine duty cycle, band %(band)d, %(title)s
%(inc)s
%(supply)s%(dco)s%(spine)s%(regen)s
.tran %(step)gp %(stop).6e uic
""" % {"band": band, "title": title, "inc": corner.includes(), "supply": SUPPLY_RAMP,
       "dco": dco_lines(band), "spine": spine_lines("dco", "vring", "vsup"),
       "regen": regen_line(True, "vsup"), "step": DUTY_STEP_PS, "stop": stop}
    deck += control(name, DUTY_VECTORS, before=alters)
    return deck, stop


def duty_result(corner, name):
    """Receiver, line-differential and DCO duty cycles, and the clock frequency."""
    data = waveform.read_wrdata(corner.workdir / name / ("%s.txt" % name), DUTY_VECTORS)
    keep = data["time"] >= DUTY_START_PS * 1e-12
    time = data["time"][keep]
    signals = {"rx_p": (data["v(rx_p)"][keep], corner.vdd / 2),
               "rx_n": (data["v(rx_n)"][keep], corner.vdd / 2),
               "line": (data["v(far_p)"][keep] - data["v(far_n)"][keep], 0.0),
               "dco": (data["v(dco)"][keep], 0.5 * float(np.mean(data["v(vring)"][keep])))}
    duties = {}
    for label, (value, level) in signals.items():
        cycles = measure.duty_cycles(time, value, level)
        if len(cycles) < DUTY_CYCLES - 1:
            raise BenchError("%s: %d whole cycles at %s" % (name, len(cycles), label))
        duties[label] = float(np.mean(cycles))
    rises = measure.crossings(time, data["v(rx_p)"][keep], corner.vdd / 2, "rise")
    return duties, measure.frequency(rises)


# ---------------------------------------------------------------------------
# Duty budget by device, a study outside CI
# ---------------------------------------------------------------------------

BUDGET_OFFSET    = 0.010
BUDGET_SIGNALS   = ["dco", "line", "rx_p", "rx_n"]
RING_DEVICES     = ["nhdr", "nmp1", "nmn1", "nmp2", "nmn2", "nmp3", "nmn3"]
STAGE_PREFIXES   = [("xbias.", "bias"), ("xspl.", "splitter"), ("xgate.", "gate"),
                    ("xdrv.", "driver"), ("xpair.", "pair"), ("xrxp.", "receiver"),
                    ("xrxn.", "receiver")]


def device_stage(path):
    """Stage of a device path, or None for the DCO's code banks."""
    if path.startswith("xdco."):
        device = path[len("xdco."):]
        if device in RING_DEVICES:
            return "ring"
        if device in ("nop", "non"):
            return "dco output"
        if device in ("ntp", "ntn"):
            return "dco tap"
        return None
    for prefix, stage in STAGE_PREFIXES:
        if path.startswith(prefix):
            return stage
    raise BenchError("device %s is in no stage" % path)


def stage_rss(changes, stages, sigma, offset):
    """Root-sum-square duty spread of each stage and of all, at the given sigma.

    changes holds each device's duty change for an offset of `offset`, and
    the spread scales linearly to `sigma`.
    """
    if len(changes) != len(stages) or not len(changes):
        raise ValueError("%d changes for %d stages" % (len(changes), len(stages)))
    changes = np.asarray(changes, dtype=float)
    if not np.all(np.isfinite(changes)):
        raise ValueError("duty change is not a number")
    scale = sigma / offset
    result = {}
    for stage in dict.fromkeys(stages):
        picked = changes[[index for index, name in enumerate(stages) if name == stage]]
        result[stage] = scale * float(np.sqrt(np.sum(picked ** 2)))
    result["all"] = scale * float(np.sqrt(np.sum(changes ** 2)))
    return result


def budget(corner, labels):
    """Duty change at the far end for +10 mV on one device at a time."""
    folder = corner.workdir
    paths = device_paths(subcircuits(corner.netlist.read_text()), TOP)
    studied = [path for path in paths if device_stage(path)]
    bands = duty_bands(corner, folder)
    jobs, keys = [], []
    for label in labels:
        for path in [None] + studied:
            name = "budget_%s_%s" % (label, (path or "none").replace(".", "_"))
            offsets = [(path, BUDGET_OFFSET)] if path else []
            deck, stop = duty_deck(corner, bands[label], name, offsets,
                                   "%s at %+g mV" % (path, BUDGET_OFFSET * 1e3) if path else "no offset")
            jobs.append((deck, name, folder / name, stop))
            keys.append((label, path))
    cpu = [result[2] for result in run_timed(jobs)]

    rows, nominal = [], {}
    for (label, path), job, seconds in zip(keys, jobs, cpu):
        duties, clock = duty_result(corner, job[1])
        if path is None:
            nominal[label] = duties
            spice.report("budget_clock_%s_ghz" % label, clock / 1e9, 4)
            for signal in BUDGET_SIGNALS:
                spice.report("budget_nominal_%s_%s_pct" % (label, signal), duties[signal], 5)
            continue
        rows.append([label, path, device_stage(path)]
                    + [duties[signal] - nominal[label][signal] for signal in BUDGET_SIGNALS] + [seconds])

    with open(folder / "budget.csv", "w") as handle:
        handle.write("clock,device,stage,%s,cpu_s\n" % ",".join("d_%s_pct" % s for s in BUDGET_SIGNALS))
        for row in rows:
            handle.write("%s,%s,%s,%s,%.2f\n" % (row[0], row[1], row[2],
                                                 ",".join("%.5f" % value for value in row[3:-1]), row[-1]))
    for label in labels:
        picked = [row for row in rows if row[0] == label]
        stages = [row[2] for row in picked]
        for index, signal in enumerate(BUDGET_SIGNALS):
            spread = stage_rss([row[3 + index] for row in picked], stages, SIGMA_VT, BUDGET_OFFSET)
            for stage, value in spread.items():
                spice.report("budget_rss_%s_%s_%s_pct" % (label, signal, stage.replace(" ", "_")), value, 4)
    spice.report("budget_runs", len(jobs))
    spice.report("budget_cpu_seconds_max", max(cpu), 4)
    spice.report("budget_cpu_seconds", sum(cpu), 4)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

TOP = [("xbias", "bias"), ("xdco", "dco"), ("xspl", "splitter"), ("xgate", "gate"),
       ("xdrv", "spine_driver"), ("xpair", "farend_pair"), ("xrxp", "farend_rx"),
       ("xrxn", "farend_rx")]


def main():
    corner = spice.Corner.from_env()
    folder = corner.workdir

    # The budget study runs only when SPINE_BUDGET names the clocks (6p5,5p0).
    if os.environ.get("SPINE_BUDGET"):
        budget(corner, os.environ["SPINE_BUDGET"].split(","))
        return

    # studies outside CI, started by make targets
    if os.environ.get("SPINE_PAIR_SWEEP"):
        from mamspineclock import pairsweep
        return pairsweep.main(corner)
    if os.environ.get("SPINE_REPEATER"):
        from mamspineclock import repeater
        return repeater.main(corner)

    # DCO probes first, for the duty bands and the ring rail of the jitter runs
    # The probes keep no rusage of their own, so their CPU is the children's
    # sum over this step, which nothing else runs in.
    before = os.times()
    rails = {}
    bands = duty_bands(corner, folder, rails)
    rail = rails[bands["6p5"]]
    after = os.times()
    probe_cpu = (after.children_user + after.children_system
                 - before.children_user - before.children_system)

    # jitter transfer and power
    # Each run gets its own folder, because run_deck rewrites .spiceinit
    # and a parallel ngspice can read it half written.
    jobs, keys = [], []
    for clock_ghz in CLOCK_GHZ:
        for regen in (True, False):
            name = "ja_%s_%s" % ("regen" if regen else "plain", ("%.1f" % clock_ghz).replace(".", "p"))
            deck, stop = jitter_deck(corner, clock_ghz * 1e9, regen, name, rail)
            jobs.append((deck, name, folder / name, stop))
            keys.append((clock_ghz, regen, name))

    # duty over seeds
    cells = subcircuits(corner.netlist.read_text())
    paths = device_paths(cells, TOP)
    duty_names = {}
    for label, band in bands.items():
        for seed in SEEDS:
            name = "duty_%s_seed%d" % (label, seed)
            deck, stop = duty_deck(corner, band, name, seed_offsets(seed, paths), "seed %d" % seed)
            jobs.append((deck, name, folder / name, stop))
            duty_names.setdefault(label, []).append(name)

    results = run_timed(jobs)
    figures = {job[1]: result[0] for job, result in zip(jobs, results)}
    groups = {"jitter": (jobs[:len(keys)], results[:len(keys)]),
              "duty": (jobs[len(keys):], results[len(keys):])}

    peaks = {True: 0.0, False: 0.0}
    gains = {}
    for clock_ghz, regen, name in keys:
        gain = float(np.max(jitter_result(corner, clock_ghz * 1e9, name)))
        gains[(clock_ghz, regen)] = gain
        spice.report(name, gain, 4)
        peaks[regen] = max(peaks[regen], gain)
        if regen and clock_ghz == POWER_GHZ:
            power_mw = spine_power(figures[name], corner.vdd, rail) * 1e3
    spice.report("ja_peak_regen", peaks[True], 4)
    spice.report("ja_peak_plain", peaks[False], 4)
    spice.report("ja_regen_over_plain_max", max(gains[(clock, True)] - gains[(clock, False)]
                                                for clock in CLOCK_GHZ), 4)

    receiver, line = [], []
    for label, names in duty_names.items():
        clocks = []
        for name in names:
            duties, clock = duty_result(corner, name)
            receiver += [duties["rx_p"], duties["rx_n"]]
            line.append(duties["line"])
            clocks.append(clock)
        spice.report("duty_band_%s" % label, bands[label])
        spice.report("duty_clock_%s_ghz" % label, np.mean(clocks) / 1e9, 4)
    if max(receiver) - min(receiver) < 1e-3:
        raise BenchError("every seed gave the same duty cycle, mismatch not applied")
    spice.report("duty_min_pct", min(receiver), 4)
    spice.report("duty_max_pct", max(receiver), 4)
    spice.report("duty_line_min_pct", min(line), 4)
    spice.report("duty_line_max_pct", max(line), 4)
    spice.report("duty_seeds", len(SEEDS))
    print("mismatch seeds %s, %d devices each at %g mV sigma"
          % (" ".join(str(seed) for seed in SEEDS), len(paths), SIGMA_VT * 1e3))
    spice.report("ring_rail_v", rail, 4)
    spice.report("spine_power_mw", power_mw, 4)

    # CPU by group
    spice.report("cpu_seconds_probes", probe_cpu, 4)
    for group, (group_jobs, group_results) in groups.items():
        stops = [job[3] for job in group_jobs]
        seconds = [result[2] for result in group_results]
        spice.report("cpu_seconds_%s" % group, sum(seconds), 4)
        spice.report("cpu_s_per_ns_%s" % group, deck_speed(stops, seconds), 3)
    times = os.times()
    spice.report("cpu_seconds", times.children_user + times.children_system, 4)


def run():
    """Exit status of the bench, with its failure printed."""
    try:
        return main()
    except (spice.SimulationError, BenchError, waveform.WaveformError, ValueError) as error:
        print("spine bench failed: %s" % error, file=sys.stderr)
        return 1
