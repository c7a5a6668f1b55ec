#!/usr/bin/env python3
# ===========================================================================
# dco.py   DCO range, band overlap, fine and prop steps
# ===========================================================================
import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mamspineclock import dcofit, measure, spice, waveform

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

BANDS           = 64
FINE_CODES      = (0, 128, 256, 384, 511)
PROP_FINE       = 256
RANGE_HZ        = (5.0e9, 6.5e9)
PRESET_HZ       = (5.0e9, 6.5e9)
SOURCE_OHMS     = 1000
LINE_FF         = 2
STEPS_PER_CYCLE = 50
RELTOL          = 1e-4
TIME_MARGIN     = 1.2
BANDS_PER_DECK  = 4
WORKERS         = 3

# A run of about 7 cycles costs 4 to 5 s of CPU at typical, so the tuning
# curves take short runs and only the prop step of the bands in use gets
# the long ones that resolve it.
CURVE_SETTLE    = 2
CURVE_CYCLES    = 3
PROP_SETTLE     = 2
PROP_CYCLES     = 16

# Period of band b at fine code 0 is about TOP + STEP * (63 - b) at
# typical. It only sets the time step and the stop time.
PERIOD_TOP     = 95e-12
PERIOD_STEP    = 5.1e-12
PROCESS_FACTOR = {"tt": 1.0, "ss": 1.65, "ff": 0.6}

CODE_PINS = (["band%d" % bit for bit in range(5, -1, -1)]
             + ["fine%d" % bit for bit in range(8, -1, -1)] + ["prop"])


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def pin_levels(band, fine, prop):
    bits = [(band >> bit) & 1 for bit in range(5, -1, -1)]
    bits += [(fine >> bit) & 1 for bit in range(8, -1, -1)]
    return dict(zip(CODE_PINS, bits + [prop]))


def estimated_period(corner, band):
    factor = PROCESS_FACTOR.get(corner.process.lower(), 1.8)
    return (PERIOD_TOP + PERIOD_STEP * (BANDS - 1 - band)) * factor


def run_file(band, fine, prop):
    return "b%02d_f%03d_p%d.dat" % (band, fine, prop)


def deck(corner, title, runs, cycles):
    """One deck that runs each (band, fine, prop) in turn by altering sources."""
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
        lines.append("V%-6s s%-6s 0 0" % (pin, pin))
        lines.append("R%-6s s%-6s %-6s %d" % (pin, pin, pin, SOURCE_OHMS))
        lines.append("C%-6s %-6s 0 %gf" % (pin, pin, LINE_FF))
    lines += ["",
              "* device under test",
              "Xbias  en vbp vdd 0 bias",
              "Xdco   vbp %s out tap vdd 0 dco" % " ".join(CODE_PINS),
              "",
              "* splitter input and divider clock gate as loads",
              "Nsplp  split out vload vload pmos_lvt nfin=4",
              "Nspln  split out 0     0     nmos_lvt nfin=4",
              "Ndivp  divck tap vload vload pmos_lvt nfin=6",
              "Ndivn  divck tap 0     0     nmos_lvt nfin=6",
              "Csplit split 0 {0.15f*cscale}",
              "Cdivck divck 0 {0.15f*cscale}",
              "",
              "* kick the ring off its metastable point",
              ".ic v(xdco.ring1)=0",
              "",
              "* abstol and chgtol avoid the timestep-too-small aborts seen at looser settings",
              ".options reltol=%g method=trap abstol=1e-10 chgtol=1e-16" % RELTOL,
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12"]
    stops = []
    for index, (band, fine, prop) in enumerate(runs):
        period = estimated_period(corner, band)
        step = period / STEPS_PER_CYCLE
        # ngspice echoes six digits, so the stop time is kept to four
        stop = float("%.4g" % ((cycles + 1) * period * TIME_MARGIN))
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


def simulate(corner, name, groups, cycles):
    """Run the groups of runs, one deck each, and check every stop time."""
    jobs, stops = [], []
    for number, runs in enumerate(groups):
        text, stop = deck(corner, "dco bench %s %d" % (name, number), runs, cycles)
        jobs.append((text, "%s_%02d" % (name, number), corner.workdir, stop[-1]))
        stops.append(stop)
    results = spice.run_many(jobs, WORKERS)
    for (figures, _), stop, (_, deck_name, _, _) in zip(results, stops, jobs):
        for index, wanted in enumerate(stop):
            end = figures.get("tran_end_%d" % index)
            if end is None or end < wanted * (1 - 1e-6):
                raise spice.SimulationError("%s run %d stopped at %s of %g s"
                                            % (deck_name, index, end, wanted))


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


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    corner = spice.Corner.from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)

    # tuning curves of every band
    curve_runs = [(band, fine, 0) for band in range(BANDS) for fine in FINE_CODES]
    groups = grouped(curve_runs, BANDS_PER_DECK * len(FINE_CODES))
    simulate(corner, "curve", groups, CURVE_SETTLE + CURVE_CYCLES)
    results = {run: measure_run(corner, run, CURVE_SETTLE, CURVE_CYCLES) for run in curve_runs}
    fits = {}
    for band in range(BANDS):
        runs = [(band, fine, 0) for fine in FINE_CODES]
        fits[band] = dcofit.fit_band(FINE_CODES, [results[run][0] for run in runs],
                                     [results[run][1] for run in runs])

    # prop step of the bands in use
    in_use = [band for band in range(BANDS) if dcofit.reaches(fits[band].span(), *RANGE_HZ)]
    if not in_use:
        raise spice.SimulationError("no band reaches %g to %g Hz" % RANGE_HZ)
    prop_runs = [(band, PROP_FINE, prop) for band in in_use for prop in (0, 1)]
    simulate(corner, "prop", grouped(prop_runs, 2 * BANDS_PER_DECK), PROP_SETTLE + PROP_CYCLES)
    steps = {}
    for band in in_use:
        low = measure_run(corner, (band, PROP_FINE, 0), PROP_SETTLE, PROP_CYCLES)
        high = measure_run(corner, (band, PROP_FINE, 1), PROP_SETTLE, PROP_CYCLES)
        steps[band] = (high[0] - low[0], np.hypot(high[1], low[1]), low[0])

    # tuning curves for plotting
    with open(corner.workdir / "dco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "prop", "f_hz"])
        for run in curve_runs:
            writer.writerow(list(run) + ["%.9e" % results[run][0]])
        for band in in_use:
            writer.writerow([band, PROP_FINE, 1, "%.9e" % (steps[band][2] + steps[band][0])])

    # range and overlap
    spans = [fits[band].span() for band in range(BANDS)]
    measured = [results[run][0] for run in curve_runs]
    spice.report("f_low_ghz", min(measured) / 1e9)
    spice.report("f_high_ghz", max(measured) / 1e9)
    overlap, _ = dcofit.least_overlap(fits, *RANGE_HZ)
    spice.report("overlap_min_pct", overlap)
    spice.report("bands_in_use", len(in_use))

    # fine and prop steps
    lsb = {}
    for band in range(BANDS):
        middle = float(fits[band].frequency(PROP_FINE))
        lsb[band] = fits[band].lsb(middle)
        spice.report("fine_lsb_mhz_b%02d" % band, lsb[band] / 1e6)
        spice.report("fine_lsb_res_mhz_b%02d" % band, fits[band].lsb_error(middle) / 1e6)
    for band in in_use:
        spice.report("prop_step_mhz_b%02d" % band, steps[band][0] / 1e6)
        spice.report("prop_step_res_mhz_b%02d" % band, steps[band][1] / 1e6)
    spice.report("fine_lsb_min_mhz", measure.worst({b: lsb[b] for b in in_use}, "min")[0] / 1e6)
    spice.report("fine_lsb_max_mhz", measure.worst({b: lsb[b] for b in in_use}, "max")[0] / 1e6)
    spice.report("prop_step_min_mhz", min(steps[b][0] for b in in_use) / 1e6)
    spice.report("prop_step_max_mhz", max(steps[b][0] for b in in_use) / 1e6)

    # preset codes
    for target in PRESET_HZ:
        band, fine = dcofit.preset(fits, target)
        tag = ("%.1f" % (target / 1e9)).replace(".", "p")
        spice.report("preset_band_%s" % tag, band)
        spice.report("preset_fine_%s" % tag, fine)

    # power near the top of the range
    band, fine = dcofit.preset(fits, PRESET_HZ[1])
    nearest = min(FINE_CODES, key=lambda code: abs(code - fine))
    spice.report("dco_power_mw", results[(band, nearest, 0)][2] * 1e3)

    # cost
    total = cpu_seconds()
    count = len(curve_runs) + len(prop_runs)
    spice.report("cpu_seconds", total)
    spice.report("curve_cycles", CURVE_CYCLES)
    spice.report("prop_cycles", PROP_CYCLES)
    spice.report("runs", count)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, dcofit.FitError, waveform.WaveformError, ValueError) as error:
        print("dco bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
