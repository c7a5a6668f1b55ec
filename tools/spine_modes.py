#!/usr/bin/env python3
# ===========================================================================
# spine_modes.py   both spine modes from 5.0 to 6.5 GHz
# ===========================================================================
import argparse
import math
import os
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamspineclock import measure, spice, waveform  # noqa: E402
from mamspineclock import spinebench as spine  # noqa: E402
from tools import crossings, wire_loads  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CORNERS       = ["tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"]
MODES         = [("regen", True), ("plain", False)]
CLOCK_GHZ     = spine.CLOCK_GHZ
START_PS      = spine.DUTY_START_PS
MODE_CYCLES   = 8
STOP_MARGIN   = 1.1                 # the nearest band may run slower than its target
VECTORS       = ["v(rx_p)", "v(rx_n)", "v(far_p)", "v(far_n)", "v(regen_en)", "i(vspine)"]
RECEIVERS     = ["rx_p", "rx_n"]
WORKERS       = 2
CONFIG        = ROOT / "signoff" / "mamspineclock.toml"
CSV           = "doc/notes/spine_modes.csv"
FIGURE        = "build/figures/spine_modes.png"
COLUMNS       = ["corner", "mode", "target_ghz", "band", "fine", "clock_ghz", "ja",
                 "duty_rx_p_pct", "duty_rx_n_pct", "duty_line_pct", "swing_mv",
                 "high_min_pct", "high_min_at", "low_min_pct", "low_min_at", "power_mw", "cpu_s"]


class InputError(RuntimeError):
    pass


def label(ghz):
    return ("%.1f" % ghz).replace(".", "p")


# ---------------------------------------------------------------------------
# Jitter amplification of the whole run
# ---------------------------------------------------------------------------

def read_ja(path):
    """Jitter amplification of both modes at the four clocks, from a spine bench log.

    The log must be that of a finished bench, and each printed peak must be
    the largest of its mode's four values.
    """
    path = Path(path)
    try:
        figures, failure = crossings.read_log(path)
    except crossings.InputError as error:
        raise InputError(str(error)) from None
    if failure is not None:
        raise InputError("%s: %s" % (path, failure))
    result = {}
    for mode, _ in MODES:
        values = []
        for ghz in CLOCK_GHZ:
            name = "ja_%s_%s" % (mode, label(ghz))
            if name not in figures:
                raise InputError("%s: no %s" % (path, name))
            if figures[name] <= 0:
                raise InputError("%s: %s = %g is not a gain" % (path, name, figures[name]))
            result[(mode, ghz)] = figures[name]
            values.append(figures[name])
        peak = figures.get("ja_peak_%s" % mode)
        if peak is None:
            raise InputError("%s: no ja_peak_%s" % (path, mode))
        if not math.isclose(peak, max(values), rel_tol=1e-3):
            raise InputError("%s: ja_peak_%s = %g, but its largest clock gives %g"
                             % (path, mode, peak, max(values)))
    return result


# ---------------------------------------------------------------------------
# Far-end measurements
# ---------------------------------------------------------------------------

def whole_cycles(time, value, level, start, minimum):
    """First and last rising edge after start, with at least minimum periods between."""
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    if len(rises) < minimum + 1:
        raise ValueError("%d rising edges after %.4g s, need %d" % (len(rises), start, minimum + 1))
    return rises[0], rises[-1], len(rises) - 1


def clip(time, values, start, stop):
    """Samples inside [start, stop], with both ends interpolated onto the record."""
    (time,) = measure._series(time, minimum=2)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("window %.4g to %.4g s is outside the record" % (start, stop))
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate([[start], time[inside], [stop]])
    clipped = []
    for value in values:
        (value,) = measure._series(value, minimum=len(time))
        clipped.append(np.concatenate([[np.interp(start, time, value)], value[inside],
                                       [np.interp(stop, time, value)]]))
    return clipped_time, clipped


def peak_to_peak(time, value, start, stop):
    """Peak-to-peak of value over [start, stop]."""
    _, (clipped,) = clip(time, [value], start, stop)
    return float(np.ptp(clipped))


def supply_power(time, current, supply, start, stop):
    """Power that a supply delivers over [start, stop], from its branch current.

    ngspice gives a source that delivers power a negative current, so a
    positive mean is refused as a swapped sign.
    """
    clipped_time, (clipped,) = clip(time, [current], start, stop)
    charge = np.sum(np.diff(clipped_time) * (clipped[1:] + clipped[:-1]) / 2)
    mean = charge / (stop - start)
    if mean >= 0:
        raise ValueError("mean supply current %.4g A does not flow out of the supply" % mean)
    return -mean * supply


def narrowest_pulses(time, signals, level):
    """Narrowest high and low pulse of each signal, in percent of its own period.

    Returns ({signal: (high, low)}, (narrowest high, signal), (narrowest low, signal)).
    """
    if not signals:
        raise ValueError("no signals")
    shares = {}
    for name, value in signals.items():
        rises = measure.crossings(time, value, level, "rise")
        if len(rises) < 3:
            raise ValueError("%s: %d rising edges, no period" % (name, len(rises)))
        period = 1.0 / measure.frequency(rises)
        high, low = measure.pulse_widths(time, value, level)
        if not len(high) or not len(low):
            raise ValueError("%s: no complete high and low pulse" % name)
        shares[name] = (100.0 * float(np.min(high)) / period, 100.0 * float(np.min(low)) / period)
    high = measure.worst({name: pair[0] for name, pair in shares.items()}, "min")
    low = measure.worst({name: pair[1] for name, pair in shares.items()}, "min")
    return shares, high, low


def far_end(data, supply, start, regen, cycles=MODE_CYCLES):
    """Duty, swing, narrowest pulses, clock and spine power of one mode run."""
    level = supply / 2
    time = data["time"]
    first, last, count = whole_cycles(time, data["v(rx_p)"], level, start, cycles)
    window = time >= first

    # the gate's mode latches must have passed the request on
    enable = data["v(regen_en)"][window]
    held = np.all(enable > 0.9 * supply) if regen else np.all(enable < 0.1 * supply)
    if not held:
        raise ValueError("regen_en spans %.3g to %.3g V with the pair %s"
                         % (np.min(enable), np.max(enable), "on" if regen else "off"))

    figures = {"cycles": count, "clock_ghz": count / (last - first) / 1e9}
    for name in RECEIVERS:
        figures["duty_%s_pct" % name] = float(np.mean(
            measure.duty_cycles(time[window], data["v(%s)" % name][window], level)))
    line = data["v(far_p)"] - data["v(far_n)"]
    figures["duty_line_pct"] = float(np.mean(measure.duty_cycles(time[window], line[window], 0.0)))
    figures["swing_mv"] = 1e3 * peak_to_peak(time, line, first, last)

    inside = window & (time <= last)
    _, high, low = narrowest_pulses(time[inside], {name: data["v(%s)" % name][inside]
                                                   for name in RECEIVERS}, level)
    figures["high_min_pct"], figures["high_min_at"] = high
    figures["low_min_pct"], figures["low_min_at"] = low
    figures["power_mw"] = 1e3 * supply_power(time, data["i(vspine)"], supply, first, last)
    return figures


# ---------------------------------------------------------------------------
# Corner from the whole run
# ---------------------------------------------------------------------------

def spine_cells(config=CONFIG):
    try:
        benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError("%s: %s" % (config, error)) from None
    for bench in benches:
        if bench.get("name") == "spine":
            return ["blocks/%s.sp" % cell for cell in bench["cell"]]
    raise InputError("%s: no spine bench" % config)


def corner_from_run(run, name, folder):
    """Corner whose decks include the header and cells of the whole run.

    Both files are copied into the corner's own folder, so the decks keep
    the run's models, supply, temperature and passives after the run's
    build folder is emptied.
    """
    source = Path(run) / "spec" / "spine" / name
    try:
        conditions = crossings.read_header(source / "header.spice")
    except crossings.InputError as error:
        raise InputError(str(error)) from None
    first = (source / "header.spice").read_text().splitlines()[0].split()
    if first[1:2] != [name]:
        raise InputError("%s: header is of %s, not %s" % (source, " ".join(first[1:]), name))
    if not (source / "cells.spice").is_file():
        raise InputError("%s: no cells.spice" % source)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file in ("header.spice", "cells.spice"):
        shutil.copyfile(source / file, folder / file)
    return spice.Corner(name=name, process=conditions["process"], vdd=conditions["vdd"],
                        temp=conditions["temp"], rscale=conditions["rscale"],
                        cscale=conditions["cscale"], header=folder / "header.spice",
                        netlist=folder / "cells.spice", workdir=folder)


# ---------------------------------------------------------------------------
# Mode runs
# ---------------------------------------------------------------------------

def mode_deck(corner, band, regen, target_ghz, name):
    """Duty deck of the spine bench, the spine on its own supply and either mode."""
    stop = spine.whole_ps(START_PS * 1e-12 + (MODE_CYCLES + 2) * STOP_MARGIN / (target_ghz * 1e9))
    deck = """* spine mode run, band %(band)d, far-end pair %(mode)s
%(inc)s
%(supply)s%(dco)s%(spine)s%(regen)s
.tran %(step)gp %(stop).6e uic
""" % {"band": band, "mode": "on" if regen else "off", "inc": corner.includes(),
       "supply": spine.SUPPLY_RAMP + spine.supply_ramp("Vspine", "vsp"),
       "dco": spine.dco_lines(band), "spine": spine.spine_lines("dco", "vring", "vsp"),
       "regen": spine.regen_line(regen, "vsp"), "step": spine.DUTY_STEP_PS, "stop": stop}
    return deck + spine.control(name, VECTORS), stop


PROBE_CPU = {}


def timed_run_deck(deck, name, folder, stop_time=None, extra_init=""):
    figures, text, seconds = spice.run_deck_timed(deck, name, folder, stop_time, extra_init)
    PROBE_CPU[name] = seconds
    return figures, text


def probe_bands(corner):
    """Band nearest each clock, found by the spine bench's own probe.

    duty_bands takes its targets from DUTY_GHZ and runs its probes through
    spice.run_deck, which keeps no CPU time, so both are set for this
    process only.
    """
    spine.DUTY_GHZ = {label(ghz): ghz for ghz in CLOCK_GHZ}
    spice.run_deck = timed_run_deck
    PROBE_CPU.clear()
    bands = spine.duty_bands(corner, corner.workdir)
    return {ghz: bands[label(ghz)] for ghz in CLOCK_GHZ}, dict(PROBE_CPU)


def run_corner(corner, ja):
    bands, probe_cpu = probe_bands(corner)
    for name, seconds in sorted(probe_cpu.items()):
        print("%s %s: %.1f CPU s" % (corner.name, name, seconds))

    jobs, keys = [], []
    for ghz in CLOCK_GHZ:
        for mode, regen in MODES:
            name = "mode_%s_%s" % (mode, label(ghz))
            deck, stop = mode_deck(corner, bands[ghz], regen, ghz, name)
            jobs.append((deck, name, corner.workdir / name, stop))
            keys.append((ghz, mode))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = [future.result() for future in
                   [pool.submit(spice.run_deck_timed, *job) for job in jobs]]

    rows = []
    for (ghz, mode), job, (_, _, seconds) in zip(keys, jobs, results):
        name = job[1]
        data = waveform.read_wrdata(corner.workdir / name / ("%s.txt" % name), VECTORS)
        try:
            figures = far_end(data, corner.vdd, START_PS * 1e-12, mode == "regen")
        except ValueError as error:
            raise spine.BenchError("%s %s: %s" % (corner.name, name, error)) from None
        figures.update(corner=corner.name, mode=mode, target_ghz=ghz, band=bands[ghz],
                       fine=spine.FINE_MID, ja=ja[(mode, ghz)], cpu_s=seconds)
        print("%s %s: %.1f CPU s" % (corner.name, name, seconds))
        rows.append(figures)
    return rows, sum(probe_cpu.values()), len(probe_cpu)


# ---------------------------------------------------------------------------
# Table and figure
# ---------------------------------------------------------------------------

def cell_text(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return "%d" % value
    return "%.5g" % value


def write_csv(path, rows, comment):
    with open(path, "w") as handle:
        for line in comment:
            handle.write("# %s\n" % line)
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(cell_text(row[column]) for column in COLUMNS) + "\n")


def draw(path, rows, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt_0p70v_25c": "tab:green", "ss_0p665v_125c": "tab:blue",
               "ff_0p735v_m40c": "tab:red"}
    figure, axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        for mode, style, marker in (("regen", "-", "o"), ("plain", "--", "s")):
            picked = sorted((row["target_ghz"], row["ja"]) for row in rows
                            if row["corner"] == corner and row["mode"] == mode)
            axis.plot([point[0] for point in picked], [point[1] for point in picked], style,
                      marker=marker, ms=4, lw=1.0, color=colours.get(corner, "0.3"),
                      label="%s, pair %s" % (corner, "on" if mode == "regen" else "off"))
    axis.set_xlabel("clock (GHz)")
    axis.set_ylabel("jitter amplification, peak of 8 tones")
    axis.set_xticks(CLOCK_GHZ)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6.5, ncol=2, loc="upper left")
    axis.set_title(title, fontsize=6.5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Both spine modes from 5.0 to 6.5 GHz")
    parser.add_argument("--run", required=True,
                        help="signoff folder of a whole run, holding spec/spine/CORNER")
    parser.add_argument("--commit", required=True, help="commit of that run")
    parser.add_argument("--out", required=True, help="run folder of the mode decks")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--csv", default=str(ROOT / CSV))
    parser.add_argument("--figure", default=str(ROOT / FIGURE))
    args = parser.parse_args(argv)
    run, out = Path(args.run).resolve(), Path(args.out).resolve()

    # inputs, all read before any deck runs
    try:
        cells = spine_cells()
        changed = [name for name in wire_loads.changed_blocks(run) if name in cells]
        if changed:
            raise InputError("%s ran other netlists of %s" % (run, ", ".join(changed)))
        ja = {name: read_ja(run / "spec" / "spine" / name / "command.log") for name in args.corners}
        corners = [corner_from_run(run, name, out / name) for name in args.corners]
    except (InputError, wire_loads.InputError) as error:
        print("spine_modes: %s" % error, file=sys.stderr)
        return 2
    print("decks include header.spice and cells.spice copied from %s/spec/spine/CORNER" % args.run)

    rows, probe_cpu, probes = [], 0.0, 0
    try:
        for corner in corners:
            corner_rows, seconds, count = run_corner(corner, ja[corner.name])
            rows += corner_rows
            probe_cpu += seconds
            probes += count
    except (spice.SimulationError, spine.BenchError, waveform.WaveformError, ValueError) as error:
        print("spine_modes: %s" % error, file=sys.stderr)
        return 1

    mode_cpu = sum(row["cpu_s"] for row in rows)
    command = "python3 tools/spine_modes.py " + " ".join(sys.argv[1:] if argv is None else argv)
    write_csv(args.csv, rows, [
        "generated by %s" % command,
        "ja from the spine bench of the whole run of %s, %s/spec/spine/CORNER/command.log"
        % (args.commit, args.run),
        "other figures from nominal mode decks in %s/CORNER, header.spice and cells.spice "
        "copied from that run, no mismatch" % args.out,
        "%d mode runs %.0f CPU s, %d band probes %.0f CPU s" % (len(rows), mode_cpu, probes, probe_cpu)])
    draw(args.figure, rows, "spine bench, transistors, whole run of %s\n%s/spec/spine/CORNER"
         % (args.commit, args.run))

    for row in rows:
        print("  ".join("%s=%s" % (column, cell_text(row[column])) for column in COLUMNS))
    print("mode runs %d, %.1f CPU s; band probes %d, %.1f CPU s" % (len(rows), mode_cpu, probes, probe_cpu))
    times = os.times()
    print("children CPU s %.1f" % (times.children_user + times.children_system))
    return 0


if __name__ == "__main__":
    sys.exit(main())
