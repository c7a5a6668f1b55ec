# ===========================================================================
# dcobench.py   DCO range, overlap, fine and bank steps, band table
# ===========================================================================
import csv
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mamspineclock import dcofit, measure, rtl, spice, waveform

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

BANDS           = 64
FINE_CODES      = (0, dcofit.FINE_CODES - 1)
PROP_FINE       = dcofit.MID_CODE
RANGE_HZ        = (5.0e9, 6.5e9)
PRESET_HZ       = (5.0e9, 6.5e9)
SOURCE_OHMS     = 1000
LINE_FF         = 2
STEPS_PER_CYCLE = 50
RELTOL          = 1e-4
TIME_MARGIN     = 1.2
# The drift deck alone sets the bench's wall time, so a third worker
# would only crowd the shared cores.
WORKERS         = 2

# Tuning curves run one transient a band, the fine code stepping from
# code to code. Only the first code carries the start-up, and a code
# change settles within a cycle. A cycle costs about 0.5 s of CPU.
CURVE_SETTLE    = 2
CURVE_CYCLES    = 3
STEP_SETTLE     = 1
STEP_CYCLES     = 2
STEP_MARGIN     = 1.1
CODE_EDGE       = 20e-12

# Proportional bank and its table
PROP_BITS       = 4
FINE_BITS       = 10
PROP_FULL       = (1 << PROP_BITS) - 1
# Each band's cell step must lie within EDGE_WINDOW_PCT of the target that
# the logic's table gives it, and kp/ki in edge terms within KP_OVER_KI.
EDGE_WINDOW_PCT = 15
KP_OVER_KI      = (32, 64)
REF_HZ          = 250e6
DIVIDES         = range(20, 27)

# Code sequences run at these presets, one deck a band. The first holds
# 60 ns after the 511 to 512 carry for the drift. At reltol 1e-4 the time
# steps of a settled ring never repeat and 10 ns windows wander by up to
# 180 kHz at ff; at 3e-5 they lock, for 1.4 times the CPU.
PROBE_HZ        = (5.0e9, 6.5e9)
SEQUENCE_RELTOL = 3e-5
START_CYCLES    = 70
BANK_SETTLE     = 3
FINE_SETTLE     = 8
SEGMENT_CYCLES  = 12
DRIFT_SPAN      = 60e-9
DRIFT_CYCLES    = 25
BANK_CODES      = (1, 2, 4, 8, PROP_FULL)
CARRIES         = ((255, 256), (511, 512))
FINE_BRACKETS   = (PROP_FINE + 1, PROP_FINE + 2)

# Period of band b at fine code 0 is about TOP + STEP * (63 - b) at
# typical. It only sets the time step and the stop time of the curves.
PERIOD_TOP     = 95e-12
PERIOD_STEP    = 5.1e-12
PROCESS_FACTOR = {"tt": 1.0, "ss": 1.65, "ff": 0.6}
CORNER_CSCALE  = {"tt": 1.0, "ss": 1.2, "ff": 0.8}
CORNER_CONDITIONS = {"tt": (0.70, 25.0), "ss": (0.665, 125.0), "ff": (0.735, -40.0)}

CODE_PINS = (["band%d" % bit for bit in range(5, -1, -1)]
             + ["fine%d" % bit for bit in range(FINE_BITS - 1, -1, -1)]
             + ["prop%d" % bit for bit in range(PROP_BITS - 1, -1, -1)])


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def pin_levels(band, fine, prop):
    if not (0 <= band < BANDS and 0 <= fine < dcofit.FINE_CODES and 0 <= prop <= PROP_FULL):
        raise ValueError("code out of range: band %d fine %d prop %d" % (band, fine, prop))
    bits = [(band >> bit) & 1 for bit in range(5, -1, -1)]
    bits += [(fine >> bit) & 1 for bit in range(FINE_BITS - 1, -1, -1)]
    bits += [(prop >> bit) & 1 for bit in range(PROP_BITS - 1, -1, -1)]
    return dict(zip(CODE_PINS, bits))


def estimated_period(corner, band):
    # The process factors hold each CI corner's own passives. A run with
    # the passives moved against the devices (a crossing) is scaled by the
    # capacitors, so that its runs still hold their edges.
    process = corner.process.lower()
    factor = PROCESS_FACTOR.get(process, 1.8) * corner.cscale / CORNER_CSCALE.get(process, 1.0)

    # A crossing at a lower supply or a higher temperature than its CI corner
    # runs slower still (ff at 0.665 V and 125 C by about 1.4), and is given
    # that much more time. A faster crossing keeps the CI corner's estimate.
    supply, temperature = CORNER_CONDITIONS.get(process, (corner.vdd, corner.temp))
    slower = (supply / corner.vdd) ** 1.5 * (1 + 0.0015 * (corner.temp - temperature))
    factor *= max(1.0, slower)
    return (PERIOD_TOP + PERIOD_STEP * (BANDS - 1 - band)) * factor


def run_file(band, fine, prop):
    return "b%02d_f%03d_p%02d.dat" % (band, fine, prop)


def fixture(corner, title, sources, reltol=RELTOL):
    """Supplies, code pins from the given sources, the DCO and its loads."""
    vdd = corner.vdd
    lines = [title,
             corner.includes(),
             "",
             "* supplies",
             "Vdd    vdd   0 %g" % vdd,
             "Vload  vload 0 %g" % vdd,
             "Ven    en    0 %g" % vdd,
             "",
             "* code levels through the source impedance"]
    for pin in CODE_PINS:
        lines.append("V%-6s s%-6s 0 %s" % (pin, pin, sources[pin]))
        lines.append("R%-6s s%-6s %-6s %d" % (pin, pin, pin, SOURCE_OHMS))
        lines.append("C%-6s %-6s 0 %gf" % (pin, pin, LINE_FF))
    lines += ["",
              "* device under test",
              "Xbias  en vbp vdd 0 bias",
              "Xdco   vbp %s out tap vring vdd 0 dco" % " ".join(CODE_PINS),
              "",
              "* splitter input (inverter and pass gate on the ring rail) and divider clock gate as loads",
              "Nsplp  split out vring vring pmos_lvt nfin=2",
              "Nspln  split out 0     0     nmos_lvt nfin=2",
              "Npasp  pass  0   out   vring pmos_lvt nfin=2",
              "Npasn  pass  vring out 0   nmos_lvt nfin=2",
              "Cpass  pass  0 {0.15f*cscale}",
              "Ndivp  divck tap vload vload pmos_lvt nfin=6",
              "Ndivn  divck tap 0     0     nmos_lvt nfin=6",
              "Csplit split 0 {0.15f*cscale}",
              "Cdivck divck 0 {0.15f*cscale}",
              "",
              "* kick the ring off its metastable point",
              ".ic v(xdco.ring1)=0",
              "",
              "* abstol and chgtol avoid the timestep-too-small aborts seen at looser settings",
              ".options reltol=%g method=trap abstol=1e-10 chgtol=1e-16" % reltol,
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12"]
    return lines


def deck(corner, title, runs, cycles, stop_of=None):
    """One deck that runs each (band, fine, prop) in turn by altering sources.

    stop_of(band) gives a run's stop time in place of the one for cycles.
    """
    vdd = corner.vdd
    lines = fixture(corner, title, {pin: "0" for pin in CODE_PINS})
    stops = []
    for index, (band, fine, prop) in enumerate(runs):
        period = estimated_period(corner, band)
        step = period / STEPS_PER_CYCLE
        # ngspice echoes six digits, so the stop time is kept to four
        stop = float("%.4g" % ((cycles + 1) * period * TIME_MARGIN))
        if stop_of is not None:
            stop = stop_of(band)
        levels = pin_levels(band, fine, prop)
        lines += ["alter V%s dc = %g" % (pin, vdd * levels[pin]) for pin in CODE_PINS]
        lines += ["tran %.4g %.6g 0 %.4g" % (step, stop, step),
                  "let ivdd = -i(Vdd)",
                  "wrdata %s v(out) ivdd" % run_file(band, fine, prop),
                  "let tran_last = time[length(time)-1]",
                  "echo \"tran_end_%d = $&tran_last\"" % index]
        if index == len(runs) - 1:
            lines.append("echo \"tran_end = $&tran_last\"")
        lines.append("destroy all")
        stops.append(stop)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), stops


def run_decks(jobs):
    """Run (deck, name, folder, stop_time) tuples, printing each run's own CPU."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: spice.run_deck_timed(*job), jobs))
    for (_, name, _, _), (_, _, seconds) in zip(jobs, results):
        print("# cpu %s %.2f s" % (name, seconds))
    sys.stdout.flush()
    return [(figures, text) for figures, text, _ in results]


def simulate(corner, name, groups, cycles):
    """Run the groups of runs, one deck each, and check every stop time."""
    jobs, stops = [], []
    for number, runs in enumerate(groups):
        text, stop = deck(corner, "dco bench %s %d" % (name, number), runs, cycles)
        jobs.append((text, "%s_%02d" % (name, number), corner.workdir, stop[-1]))
        stops.append(stop)
    results = run_decks(jobs)
    for (figures, _), stop, (_, deck_name, _, _) in zip(results, stops, jobs):
        for index, wanted in enumerate(stop):
            end = figures.get("tran_end_%d" % index)
            if end is None or end < wanted * (1 - 1e-6):
                raise spice.SimulationError("%s run %d stopped at %s of %g s"
                                            % (deck_name, index, end, wanted))


# ---------------------------------------------------------------------------
# Tuning curves
# ---------------------------------------------------------------------------

def code_sources(vdd, codes, changes):
    """PWL source of each code pin: codes[0] from 0, codes[k] from changes[k-1]."""
    if len(changes) != len(codes) - 1 or list(changes) != sorted(changes):
        raise ValueError("need one rising change time for each code after the first")
    sources = {}
    for pin in CODE_PINS:
        levels = [code[pin] for code in codes]
        points = ["0 %g" % (vdd * levels[0])]
        for start, before, after in zip(changes, levels[:-1], levels[1:]):
            if before != after:
                points += ["%.6g %g" % (start, vdd * before),
                           "%.6g %g" % (start + CODE_EDGE, vdd * after)]
        sources[pin] = "pwl(%s)" % " ".join(points) if len(points) > 1 else "%g" % (vdd * levels[0])
    return sources


def staircase(period, count, settle=CURVE_SETTLE, cycles=CURVE_CYCLES,
              step_settle=STEP_SETTLE, step_cycles=STEP_CYCLES):
    """Change times of a staircase of count codes and its stop time.

    The first code holds the start-up, its settling and its cycles with the
    margin of a single run. Each later code holds its own settling and
    cycles with STEP_MARGIN, because the estimated period is that of the
    slowest code.
    """
    if count < 1:
        raise ValueError("a staircase needs at least one code")
    changes, time = [], (settle + cycles + 1) * period * TIME_MARGIN
    for _ in range(count - 1):
        changes.append(float("%.6g" % time))
        time += (step_settle + step_cycles + 1) * period * STEP_MARGIN
    return changes, float("%.4g" % time)


def staircase_deck(corner, title, band, codes, changes, stop, name):
    """One transient of a band whose fine code steps through codes."""
    sources = code_sources(corner.vdd, [pin_levels(band, code, 0) for code in codes], changes)
    step = estimated_period(corner, band) / STEPS_PER_CYCLE
    lines = fixture(corner, title, sources)
    lines += ["tran %.4g %.6g 0 %.4g" % (step, stop, step),
              "let ivdd = -i(Vdd)",
              "wrdata %s v(out) ivdd" % name,
              "let tran_last = time[length(time)-1]",
              "echo \"tran_end = $&tran_last\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def staircase_figures(time, out, current, level, changes, settle=CURVE_SETTLE,
                      cycles=CURVE_CYCLES, step_settle=STEP_SETTLE, step_cycles=STEP_CYCLES):
    """Frequency, its standard error and the supply current of each code.

    The first code is read from edge settle on, as a single run is. A later
    code is read from the rising edges after its change has settled, and
    every edge used must come before the next change.
    """
    edges = measure.crossings(time, out, level, "rise")
    ends = list(changes) + [time[-1]]
    starts = [None] + list(changes)
    found = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        if start is None:
            skip, count, inside = settle, cycles, edges
        else:
            skip, count = step_settle, step_cycles
            inside = edges[edges > start + CODE_EDGE]
        chosen = inside[skip:skip + count + 1]
        if len(chosen) < count + 1 or chosen[-1] >= end:
            raise spice.SimulationError("code %d of the staircase: %d edges before %.4g s"
                                        % (index, int(np.sum(inside[skip:] < end)), end))
        window = (time >= chosen[0]) & (time <= chosen[-1])
        span = time[window][-1] - time[window][0]
        charge = np.sum((current[window][1:] + current[window][:-1]) * np.diff(time[window])) / 2
        found.append((measure.frequency(chosen), measure.frequency_resolution(chosen), charge / span))
    return found


def run_curves(corner, name, bands, codes, settle=CURVE_SETTLE, cycles=CURVE_CYCLES,
               step_settle=STEP_SETTLE, step_cycles=STEP_CYCLES):
    """Frequency, its standard error and the supply power of every band and code."""
    jobs, plans = [], []
    for band in bands:
        changes, stop = staircase(estimated_period(corner, band), len(codes), settle, cycles,
                                  step_settle, step_cycles)
        deck_name = "%s_b%02d" % (name, band)
        text = staircase_deck(corner, "dco bench %s band %d" % (name, band), band, codes,
                              changes, stop, deck_name + ".dat")
        jobs.append((text, deck_name, corner.workdir, stop))
        plans.append((band, changes, deck_name))
    run_decks(jobs)

    results = {}
    for band, changes, deck_name in plans:
        data = waveform.read_wrdata(corner.workdir / (deck_name + ".dat"), ["out", "ivdd"])
        found = staircase_figures(data["time"], data["out"], data["ivdd"], corner.vdd / 2,
                                  changes, settle, cycles, step_settle, step_cycles)
        for code, (frequency, resolution, current) in zip(codes, found):
            results[(band, code, 0)] = (frequency, resolution, corner.vdd * current)
    return results


def band_line(codes, frequencies, errors):
    """Period line of one band. Two codes give it exactly, more by least squares."""
    if len(codes) != 2:
        return dcofit.fit_band(codes, frequencies, errors)
    (low, high), (f_low, f_high), (e_low, e_high) = codes, frequencies, errors
    values = (f_low, f_high, e_low, e_high)
    if not high > low or not all(math.isfinite(value) for value in values):
        raise dcofit.FitError("need two rising codes and finite frequencies")
    if min(f_low, f_high) <= 0 or min(e_low, e_high) < 0:
        raise dcofit.FitError("frequencies must be positive and errors non-negative")
    slope = (1 / f_high - 1 / f_low) / (high - low)
    if slope >= 0:
        raise dcofit.FitError("frequency does not rise with the fine code")
    error = math.hypot(e_low / f_low ** 2, e_high / f_high ** 2) / (high - low)
    return dcofit.BandFit(1 / f_low - slope * low, slope, error)


# ---------------------------------------------------------------------------
# Code sequences
# ---------------------------------------------------------------------------

def sequence(drift):
    """Segments (fine, prop, settle cycles) of one band's sequence run.

    Every bank code sits between two runs at code 0, and each fine carry is
    taken from its lower code to the upper one. The drift band steps every
    bank bit, the two lowest fine bits from mid-scale, each between two runs
    at mid-scale, and both carries, and then holds the 511 to 512 carry. The
    other bands take the full-scale code and that carry only.
    """
    codes = BANK_CODES if drift else BANK_CODES[-1:]
    carries = CARRIES if drift else CARRIES[-1:]
    segments = [(PROP_FINE, 0, 0)]
    for code in codes:
        segments += [(PROP_FINE, code, BANK_SETTLE), (PROP_FINE, 0, BANK_SETTLE)]
    for fine in FINE_BRACKETS if drift else ():
        segments += [(fine, 0, FINE_SETTLE), (PROP_FINE, 0, FINE_SETTLE)]
    for low, high in carries:
        segments += [(low, 0, FINE_SETTLE), (high, 0, FINE_SETTLE)]
    return segments


def schedule(segments, period, drift):
    """Start and end time of each segment, and the stop time of the run."""
    times, start = [], START_CYCLES * period
    for index, (_, _, settle) in enumerate(segments):
        length = (settle + SEGMENT_CYCLES) * period
        if index == 0:
            times.append((0.0, start))
            continue
        times.append((start, start + length))
        start += length
    if drift:
        last = times[-1][0]
        times[-1] = (last, last + DRIFT_SPAN + 2 * period)
    stop = float("%.4g" % (times[-1][1] + 2 * period))
    return times, stop


def sequence_deck(corner, title, band, segments, times, period, stop, name):
    """A deck whose code pins step through the segments at the given times."""
    codes = [pin_levels(band, fine, prop) for fine, prop, _ in segments]
    sources = code_sources(corner.vdd, codes, [start for start, _ in times[1:]])
    step = period / STEPS_PER_CYCLE
    lines = fixture(corner, title, sources, SEQUENCE_RELTOL)
    lines += ["tran %.4g %.6g 0 %.4g" % (step, stop, step),
              "wrdata %s v(out)" % name,
              "let tran_last = time[length(time)-1]",
              "echo \"tran_end = $&tran_last\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def window(edges, start, stop, what):
    """Frequency, resolution and mid time of the edges inside start..stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < SEGMENT_CYCLES // 2:
        raise spice.SimulationError("%s: %d edges in %.4g..%.4g s" % (what, len(inside), start, stop))
    return (float(inside.mean()), measure.frequency(inside), measure.frequency_resolution(inside))


def run_sequences(corner, probes, periods):
    """Frequency of every segment of every probe band's sequence run."""
    jobs, plans = [], []
    for index, band in enumerate(probes):
        segments = sequence(index == 0)
        times, stop = schedule(segments, periods[band], index == 0)
        name = "sequence_b%02d" % band
        text = sequence_deck(corner, "dco bench sequence band %d" % band, band, segments,
                             times, periods[band], stop, name + ".dat")
        jobs.append((text, name, corner.workdir, stop))
        plans.append((band, segments, times, name))
    run_decks(jobs)

    results = {}
    for index, (band, segments, times, name) in enumerate(plans):
        data = waveform.read_wrdata(corner.workdir / (name + ".dat"), ["out"])
        edges = measure.crossings(data["time"], data["out"], corner.vdd / 2, "rise")
        period = periods[band]
        found = []
        for number, ((fine, prop, settle), (start, end)) in enumerate(zip(segments, times)):
            what = "band %d segment %d" % (band, number)
            if number == 0:
                found.append(window(edges, end - SEGMENT_CYCLES * period, end, what))
            elif index == 0 and number == len(segments) - 1:
                first = start + settle * period
                found.append(window(edges, first, first + DRIFT_CYCLES * period, what))
                starts = np.arange(first, start + DRIFT_SPAN - DRIFT_CYCLES * period / 2,
                                   DRIFT_CYCLES * period)
                results["drift"] = [window(edges, time, time + DRIFT_CYCLES * period, what)
                                    for time in starts]
            else:
                found.append(window(edges, start + settle * period, end, what))
        results[band] = list(zip(segments, found))
    return results


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure_run(corner, run, settle, cycles):
    """Frequency, its standard error and the supply power of one run."""
    data = waveform.read_wrdata(corner.workdir / run_file(*run), ["out", "ivdd"])
    edges = measure.crossings(data["time"], data["out"], corner.vdd / 2, "rise")
    edges = edges[settle:settle + cycles + 1]
    if len(edges) < cycles + 1:
        raise spice.SimulationError("band %d fine %d prop %d: %d edges after settling"
                                    % (run + (len(edges),)))
    frequency = measure.frequency(edges)
    resolution = measure.frequency_resolution(edges)
    inside = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
    time, current = data["time"][inside], data["ivdd"][inside]
    charge = np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2
    power = corner.vdd * charge / (time[-1] - time[0])
    return frequency, resolution, power


def grouped(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bank_steps(segments):
    """Bank steps against the code-0 runs on either side, keyed by code."""
    bank = [(prop, found) for (fine, prop, _), found in segments if fine == PROP_FINE]
    steps = {}
    for index, (prop, found) in enumerate(bank):
        if prop == 0:
            continue
        if not (0 < index < len(bank) - 1 and bank[index - 1][0] == 0 and bank[index + 1][0] == 0):
            raise spice.SimulationError("bank code %d is not between two runs at code 0" % prop)
        steps[prop] = dcofit.bracketed_step(bank[index - 1][1], bank[index + 1][1], found)
    return steps


def fine_bit_steps(segments, fit):
    """Steps of the lowest fine bits from mid-scale, in LSB, with resolution.

    Each bracketed code is measured against the mid-scale runs either side.
    """
    steps = {}
    for index, ((fine, prop, _), found) in enumerate(segments):
        if fine not in FINE_BRACKETS or prop:
            continue
        before, after = segments[index - 1], segments[index + 1] if index + 1 < len(segments) else None
        if (index < 1 or after is None or before[0][:2] != (PROP_FINE, 0)
                or after[0][:2] != (PROP_FINE, 0)):
            raise spice.SimulationError("fine code %d is not between two runs at mid-scale" % fine)
        step, resolution = dcofit.bracketed_step(before[1], after[1], found)
        lsb = fit.lsb(found[1])
        steps[fine - PROP_FINE] = (step / lsb, resolution / lsb)
    return steps


def carry_steps(segments, fit):
    """Single-code steps of the fine carries, in LSB, with resolution."""
    codes = {(fine, prop): found for (fine, prop, _), found in segments}
    steps = {}
    for low, high in CARRIES:
        if (low, 0) not in codes:
            continue
        (_, f_low, r_low), (_, f_high, r_high) = codes[(low, 0)], codes[(high, 0)]
        lsb = fit.lsb((f_low + f_high) / 2)
        steps[(low, high)] = ((f_high - f_low) / lsb, math.hypot(r_low, r_high) / lsb)
    return steps


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    cpu_start = cpu_seconds()

    # tuning curves of every band
    curve_runs = [(band, fine, 0) for band in range(BANDS) for fine in FINE_CODES]
    results = run_curves(corner, "curve", range(BANDS), FINE_CODES)
    fits = {}
    for band in range(BANDS):
        runs = [(band, fine, 0) for fine in FINE_CODES]
        fits[band] = band_line(FINE_CODES, [results[run][0] for run in runs],
                               [results[run][1] for run in runs])
    in_use = [band for band in range(BANDS) if dcofit.reaches(fits[band].span(), *RANGE_HZ)]
    if not in_use:
        raise spice.SimulationError("no band reaches %g to %g Hz" % RANGE_HZ)
    cpu_curves = cpu_seconds() - cpu_start

    # bank and carries at the probe presets
    probes = []
    for target in PROBE_HZ:
        band, _ = dcofit.preset(fits, target)
        if band not in probes:
            probes.append(band)
    periods = {band: 1.0 / float(fits[band].frequency(PROP_FINE)) for band in probes}
    sequences = run_sequences(corner, probes, periods)
    cpu_sequences = cpu_seconds() - cpu_start - cpu_curves

    # bank unit against the fine LSB
    ratios, weights, carries = {}, {}, {}
    for band in probes:
        steps = bank_steps(sequences[band])
        unit, unit_resolution, weights[band] = dcofit.bank_unit(steps, PROP_BITS)
        lsb = fits[band].lsb(float(fits[band].frequency(PROP_FINE)))
        ratios[band] = (unit / lsb, unit_resolution / lsb, unit, unit_resolution)
        carries[band] = carry_steps(sequences[band], fits[band])
    fine_bits = fine_bit_steps(sequences[probes[0]], fits[probes[0]])
    ratio = float(np.mean([value[0] for value in ratios.values()]))
    ratio_resolution = math.sqrt(sum(value[1] ** 2 for value in ratios.values())) / len(ratios)
    unit_hz = {band: ratio * fits[band].lsb(float(fits[band].frequency(PROP_FINE)))
               for band in range(BANDS)}

    # band table
    table = dcofit.band_table(fits, unit_hz, *RANGE_HZ, 1.0 / REF_HZ)
    dcofit.write_band_table(corner.workdir / "band_table.csv", table)

    # tuning curves for plotting
    with open(corner.workdir / "dco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "prop", "f_hz"])
        for run in curve_runs:
            writer.writerow(list(run) + ["%.9e" % results[run][0]])
        for band in probes:
            for (fine, prop, _), (_, frequency, _) in sequences[band]:
                if prop:
                    writer.writerow([band, fine, prop, "%.9e" % frequency])

    # range and overlap
    measured = [results[run][0] for run in curve_runs]
    spice.report("f_low_ghz", min(measured) / 1e9)
    spice.report("f_high_ghz", max(measured) / 1e9)
    overlap, _ = dcofit.least_overlap(fits, *RANGE_HZ)
    spice.report("overlap_min_pct", overlap)
    spice.report("bands_in_use", len(in_use))

    # fine steps
    lsb = {}
    for band in range(BANDS):
        middle = float(fits[band].frequency(PROP_FINE))
        lsb[band] = fits[band].lsb(middle)
        spice.report("fine_lsb_mhz_b%02d" % band, lsb[band] / 1e6)
        spice.report("fine_lsb_res_mhz_b%02d" % band, fits[band].lsb_error(middle) / 1e6)
    spice.report("fine_lsb_min_mhz", measure.worst({b: lsb[b] for b in in_use}, "min")[0] / 1e6)
    spice.report("fine_lsb_max_mhz", measure.worst({b: lsb[b] for b in in_use}, "max")[0] / 1e6)
    largest = None
    for band in probes:
        for (low, high), (step, resolution) in carries[band].items():
            spice.report("fine_step_lsb_b%02d_c%03d" % (band, high), step)
            spice.report("fine_step_res_lsb_b%02d_c%03d" % (band, high), resolution)
            if largest is None or abs(step) > abs(largest[0]):
                largest = (step, resolution)
    for code, (step, resolution) in sorted(fine_bits.items()):
        spice.report("fine_code%d_step_lsb_b%02d" % (code, probes[0]), step)
        spice.report("fine_code%d_step_res_lsb_b%02d" % (code, probes[0]), resolution)
    spice.report("fine_step_max_lsb", largest[0])
    spice.report("fine_step_max_res_lsb", largest[1])

    # drift after the carry, from a line through the hold's windows
    drift_band = probes[0]
    times, frequencies, _ = zip(*sequences["drift"])
    slope, slope_error = dcofit.linear_drift(times, frequencies)
    drift, drift_resolution = slope * DRIFT_SPAN, slope_error * DRIFT_SPAN
    spice.report("drift_band", drift_band)
    spice.report("drift_after_carry_mhz", drift / 1e6)
    spice.report("drift_after_carry_res_mhz", drift_resolution / 1e6)
    spice.report("drift_after_carry_lsb", drift / lsb[drift_band])

    # bank unit and weights at the probe bands
    for band in probes:
        value, resolution, unit, unit_resolution = ratios[band]
        spice.report("bank_measured_unit_mhz_b%02d" % band, unit / 1e6)
        spice.report("bank_measured_unit_res_mhz_b%02d" % band, unit_resolution / 1e6)
        spice.report("bank_measured_unit_lsb_b%02d" % band, value)
        for bit, (weight, error) in sorted(weights[band].items()):
            spice.report("bank_bit%d_units_b%02d" % (bit, band), weight)
            spice.report("bank_bit%d_res_units_b%02d" % (bit, band), error)
    spice.report("bank_unit_lsb", ratio)
    spice.report("bank_unit_lsb_res", ratio_resolution)
    spice.report("bank_unit_lsb_spread_pct", dcofit.spread_pct([value[0] for value in ratios.values()]))

    # proportional step of the logic's setting and its edge step at every N,
    # against the band's own target in the logic's table
    table_rows = {row["band"]: row for row in table}
    targets = rtl.band_targets()
    integral = rtl.tracking_integral()
    bit_weights = [weights[probes[0]][bit][0] for bit in range(PROP_BITS)]
    edges, errors, ratios, settings = [], [], [], {}
    for band in in_use:
        row = table_rows[band]
        settings[band], target = targets[band]
        units = sum(weight for bit, weight in enumerate(bit_weights) if settings[band] >> bit & 1)
        step = units * row["unit_hz"]
        spice.report("bank_unit_mhz_b%02d" % band, row["unit_hz"] / 1e6)
        spice.report("bank_setting_b%02d" % band, settings[band])
        spice.report("edge_step_target_ps_b%02d" % band, target)
        spice.report("prop_step_mhz_b%02d" % band, step / 1e6)
        spice.report("prop_step_res_mhz_b%02d" % band,
                     step * math.hypot(ratio_resolution / ratio,
                                       fits[band].lsb_error(row["f_mid_hz"]) / lsb[band]) / 1e6)
        low, high = fits[band].span()
        for divide in DIVIDES:
            frequency = divide * REF_HZ
            if not low <= frequency <= high:
                continue
            edge = dcofit.edge_step_ps(units, row["unit_edge_ps"], row["f_mid_hz"], frequency)
            fine_edge = dcofit.unit_edge_ps(fits[band].lsb(frequency), frequency, 1.0 / REF_HZ)
            # The cell's half step is the proportional gain, as the integral
            # path moves the code by its step each decision.
            inverse = (edge / 2) / (integral * settings[band] * fine_edge)
            spice.report("edge_step_ps_b%02d_n%d" % (band, divide), edge)
            spice.report("fine_lsb_edge_ps_b%02d_n%d" % (band, divide), fine_edge)
            spice.report("kp_over_ki_b%02d_n%d" % (band, divide), inverse)
            edges.append(edge)
            errors.append(100 * (edge / target - 1))
            ratios.append((inverse, fine_edge / edge))
    if not edges:
        raise spice.SimulationError("no band in use reaches N = %d to %d" % (DIVIDES[0], DIVIDES[-1]))
    steps = [settings[band] * table_rows[band]["unit_hz"] for band in in_use]
    spice.report("tracking_integral_lsb", integral)
    spice.report("prop_step_min_mhz", min(steps) / 1e6)
    spice.report("prop_step_max_mhz", max(steps) / 1e6)
    spice.report("bank_setting_min", min(settings.values()))
    spice.report("bank_setting_max", max(settings.values()))
    spice.report("edge_step_min_ps", min(edges))
    spice.report("edge_step_max_ps", max(edges))
    spice.report("edge_step_target_error_pct", max(errors, key=abs))
    spice.report("kp_over_ki_min", min(item[0] for item in ratios))
    spice.report("kp_over_ki_max", max(item[0] for item in ratios))
    spice.report("fine_lsb_over_edge_step_max", max(item[1] for item in ratios))
    if max(abs(error) for error in errors) > EDGE_WINDOW_PCT:
        raise spice.SimulationError("a band in use is %.1f %% from its edge-step target, over %g %%"
                                    % (max(errors, key=abs), EDGE_WINDOW_PCT))
    if not KP_OVER_KI[0] <= min(item[0] for item in ratios) <= max(item[0] for item in ratios) <= KP_OVER_KI[1]:
        raise spice.SimulationError("kp/ki of %.1f to %.1f, outside %g to %g"
                                    % (min(item[0] for item in ratios), max(item[0] for item in ratios),
                                       *KP_OVER_KI))

    # preset codes
    for target in PRESET_HZ:
        band, fine = dcofit.preset(fits, target)
        tag = ("%.1f" % (target / 1e9)).replace(".", "p")
        spice.report("preset_band_%s" % tag, band)
        spice.report("preset_fine_%s" % tag, fine)

    # power near the top of the range
    band, fine = dcofit.preset(fits, PRESET_HZ[1])
    power = np.interp(fine, FINE_CODES, [results[(band, code, 0)][2] for code in FINE_CODES])
    spice.report("dco_power_mw", power * 1e3)

    # cost
    spice.report("cpu_seconds", cpu_seconds() - cpu_start)
    spice.report("cpu_seconds_curves", cpu_curves)
    spice.report("cpu_seconds_sequences", cpu_sequences)
    spice.report("curve_cycles", CURVE_CYCLES)
    spice.report("segment_cycles", SEGMENT_CYCLES)
    spice.report("runs", BANDS + len(probes))


def run():
    """Exit status of the bench, with its failure printed."""
    try:
        return main()
    except (spice.SimulationError, dcofit.FitError, waveform.WaveformError, ValueError) as error:
        print("dco bench failed: %s" % error, file=sys.stderr)
        return 1
