# ===========================================================================
# pairsweep.py   far-end pair size sweep and receiver offsets
# ===========================================================================
import dataclasses
import hashlib
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mamspineclock import measure, spice, waveform
from mamspineclock import spinebench as spine

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

PAIR_FINS        = [0, 8, 16, 24, 32, 48, 64, 96]    # inverter fins per side, 0 omits the pair
HEADER_RATIO     = 2                                # header and footer against the inverter
MODES            = [("regen", True), ("plain", False)]
FAR_VECTORS      = ["v(far_p)", "v(far_n)"]
LOW_FRACTION     = 0.2
HIGH_FRACTION    = 0.8
WORKERS          = 3

OFFSET_DEVICE    = "xrxp.nmn1"
OFFSET_V         = 0.010
OFFSET_CLOCK     = "6p5"
DUTY_SIGNALS     = ["rx_p", "rx_n", "line"]

SWEEP_CSV        = "pair_sweep.csv"
SWEEP_COLUMNS    = ["corner", "wire", "fins", "header_fins", "clock_ghz", "mode", "far_end", "ja_peak",
                    "rise_ps", "fall_ps", "swing_mv", "power_mw", "cpu_s", "cells"]
RECEIVER_CSV     = "pair_receiver.csv"
RECEIVER_COLUMNS = ["corner", "wire", "fins", "header_fins", "band", "clock_ghz", "mode", "offset",
                    "rx_p_pct", "rx_n_pct", "line_pct", "cpu_s", "cells"]


# ---------------------------------------------------------------------------
# Pair netlist
# ---------------------------------------------------------------------------

PAIR_BLOCK = re.compile(r"^[ \t]*\.subckt[ \t]+farend_pair\b.*?^[ \t]*\.ends\b[^\n]*\n?",
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)


def pair_block(text):
    found = PAIR_BLOCK.findall(text)
    if len(found) != 1:
        raise spine.BenchError("%d farend_pair subcircuits in the netlist" % len(found))
    return found[0]


def pair_roles(block):
    """Line index and role (inverter, supply, other) of each line of the pair."""
    lines = block.splitlines()
    ports = lines[0].split()[2:]
    if len(ports) < 2:
        raise spine.BenchError("farend_pair has no line ports")
    line_ports = {port.lower() for port in ports[:2]}

    devices = []
    for index, raw in enumerate(lines[1:-1], 1):
        fields = raw.split("$")[0].split()
        if fields and fields[0][0].lower() == "n":
            if len(fields) < 6:
                raise spine.BenchError("short device line in farend_pair: %s" % raw.strip())
            devices.append((index, [field.lower() for field in fields]))
    inverter_sources = {fields[3] for _, fields in devices if fields[2] in line_ports}

    roles = {}
    for index, fields in devices:
        if fields[2] in line_ports:
            roles[index] = "inverter"
        elif fields[1] in inverter_sources:
            roles[index] = "supply"
        else:
            roles[index] = "other"
    counts = [list(roles.values()).count(role) for role in ("inverter", "supply")]
    if counts != [4, 4]:
        raise spine.BenchError("farend_pair has %d inverter and %d header or footer devices, "
                               "not 4 and 4" % tuple(counts))
    return lines, roles


def pair_sizes(text):
    """Inverter fins and header fins of the netlist's pair (0, 0 when it is empty)."""
    block = pair_block(text)
    if not any(line.split() and line.split()[0][0].lower() == "n" for line in block.splitlines()[1:-1]):
        return 0, 0
    lines, roles = pair_roles(block)
    fins = {}
    for index, role in roles.items():
        match = re.search(r"\bnfin\s*=\s*(\d+)", lines[index].split("$")[0], re.IGNORECASE)
        if match is None:
            raise spine.BenchError("no nfin in farend_pair: %s" % lines[index].strip())
        fins.setdefault(role, set()).add(int(match.group(1)))
    if len(fins["inverter"]) != 1 or len(fins["supply"]) != 1:
        raise spine.BenchError("farend_pair sides differ: %s" % fins)
    return fins["inverter"].pop(), fins["supply"].pop()


def pair_cells(text, fins, ratio=HEADER_RATIO):
    """Netlist with the pair's inverters at fins and header and footer at ratio times that.

    At 0 fins the subcircuit keeps its ports and nothing else, so the
    instance stays and the line ends see no pair at all.
    """
    if fins < 0 or int(fins) != fins:
        raise ValueError("pair fins must be a whole number of at least 0, not %r" % (fins,))
    block = pair_block(text)
    lines, roles = pair_roles(block)
    if fins == 0:
        kept = [lines[0]] + [line for line in lines[1:-1] if line.strip().startswith("*")] + [lines[-1]]
    else:
        kept = list(lines)
        for index, role in roles.items():
            if role == "other":
                continue
            size = fins if role == "inverter" else ratio * fins
            kept[index], count = re.subn(r"\bnfin\s*=\s*\d+", "nfin=%d" % size, lines[index],
                                         count=1, flags=re.IGNORECASE)
            if count != 1:
                raise spine.BenchError("no nfin in farend_pair: %s" % lines[index].strip())
    return text.replace(block, "\n".join(kept) + "\n", 1)


def cells_id(text):
    """Short hash of the netlist without the pair, to tell block versions apart."""
    return hashlib.sha1(text.replace(pair_block(text), "").encode()).hexdigest()[:10]


# ---------------------------------------------------------------------------
# Far-end transition time
# ---------------------------------------------------------------------------

def transition_times(time, value):
    """20-80 % rise and fall times of a clock record, in its time unit.

    The levels are the medians of the half-cycle extremes, so a line that
    does not settle is measured against the swing that it reaches. An edge
    cut by either end of the record is left out.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and value must be 1-D series of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("record holds a non-finite value")

    middle = 0.5 * (np.max(value) + np.min(value))
    rises = measure.crossings(time, value, middle, "rise")
    falls = measure.crossings(time, value, middle, "fall")
    if len(rises) < 2 or len(falls) < 2:
        raise ValueError("%d rises and %d falls, need two of each" % (len(rises), len(falls)))

    # levels
    highs = [np.max(value[(time > rise) & (time < falls[falls > rise][0])])
             for rise in rises if np.any(falls > rise)]
    lows = [np.min(value[(time > fall) & (time < rises[rises > fall][0])])
            for fall in falls if np.any(rises > fall)]
    high, low = float(np.median(highs)), float(np.median(lows))
    lower = low + LOW_FRACTION * (high - low)
    upper = low + HIGH_FRACTION * (high - low)

    # each edge between its neighbours at the middle
    result = {}
    for edge, centres, others, start_level, end_level in (
            ("rise", rises, falls, lower, upper), ("fall", falls, rises, upper, lower)):
        starts = measure.crossings(time, value, start_level, edge)
        ends = measure.crossings(time, value, end_level, edge)
        widths = []
        for index, centre in enumerate(centres):
            before = others[others < centre]
            after = others[others > centre]
            first = starts[(starts <= centre) & (starts > (before[-1] if len(before) else -np.inf))]
            last = ends[(ends >= centre) & (ends < (after[0] if len(after) else np.inf))]
            if len(first) and len(last):
                widths.append(last[0] - first[-1])
            elif 0 < index < len(centres) - 1:
                raise ValueError("%s edge at %.6g does not span 20 to 80 %%" % (edge, centre))
        if len(widths) < 2:
            raise ValueError("%d whole %s edges, need two" % (len(widths), edge))
        result[edge] = np.array(widths)
    return result["rise"], result["fall"], high - low


def toggling(corner, clock_hz, name):
    """True when both receivers give an edge in every cycle after the warm-up.

    A pair strong enough to hold the line against the driver latches, and
    the far end then stops or skips cycles. Such a run has no JA and is
    recorded as stuck.
    """
    data = waveform.read_wrdata(corner.workdir / name / ("%s.txt" % name), ["v(rx_p)", "v(rx_n)"])
    period = 1.0 / clock_hz
    start = spine.WARM_CYCLES * period
    stop = start + (spine.WINDOW_CYCLES + 1) * period
    keep = (data["time"] >= start) & (data["time"] <= stop)
    for vector in ("v(rx_p)", "v(rx_n)"):
        rises = measure.crossings(data["time"][keep], data[vector][keep], corner.vdd / 2, "rise")
        if len(rises) < spine.WINDOW_CYCLES:
            return False
    return True


def far_end(corner, clock_hz, name):
    """Mean 20-80 % rise and fall times and swing of far_p - far_n in the JA window."""
    path = corner.workdir / name / ("%s.txt" % name)
    data = waveform.read_wrdata(path, FAR_VECTORS)
    period = 1.0 / clock_hz
    start = spine.WARM_CYCLES * period
    keep = (data["time"] >= start) & (data["time"] <= start + spine.WINDOW_CYCLES * period)
    try:
        rise, fall, swing = transition_times(data["time"][keep],
                                             data["v(far_p)"][keep] - data["v(far_n)"][keep])
    except ValueError as error:
        raise spine.BenchError("%s: %s" % (name, error)) from None
    return float(np.mean(rise)), float(np.mean(fall)), swing


# ---------------------------------------------------------------------------
# Deck variants
# ---------------------------------------------------------------------------

def sweep_deck(corner, clock_hz, regen, name):
    """The bench's jitter deck, writing the line ends as well."""
    deck, stop = spine.jitter_deck(corner, clock_hz, regen, name)
    pattern = re.compile(r"^(wrdata\s+%s\.txt\b.*)$" % re.escape(name), re.MULTILINE)
    deck, count = pattern.subn(lambda match: "%s %s" % (match.group(1), " ".join(FAR_VECTORS)), deck)
    if count != 1:
        raise spine.BenchError("%s: %d wrdata lines in the jitter deck" % (name, count))
    return deck, stop


def offset_deck(corner, band, name, offsets, title, regen):
    """The bench's duty deck with the pair switched on or off."""
    deck, stop = spine.duty_deck(corner, band, name, offsets, title)
    on = spine.regen_line(True, "vsup")
    if deck.count(on) != 1:
        raise spine.BenchError("%s: no mode request in the duty deck" % name)
    if not regen:
        deck = deck.replace(on, spine.regen_line(False, "vsup"))
    return deck, stop


def run_timed(jobs):
    """Run (deck, name, folder, stop) jobs, WORKERS at a time: [(figures, cpu_s)]."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(spice.run_deck_timed, *job) for job in jobs]
        return [(future.result()[0], future.result()[2]) for future in futures]


def clock_label(clock_ghz):
    return ("%.1f" % clock_ghz).replace(".", "p")


def write_csv(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(row[column] if isinstance(row[column], str) else "%.6g" % row[column]
                                  for column in columns) + "\n")


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


# ---------------------------------------------------------------------------
# Size sweep
# ---------------------------------------------------------------------------

def sweep(corner):
    text = corner.netlist.read_text()
    cells = cells_id(text)

    jobs, keys = [], []
    for fins in PAIR_FINS:
        folder = corner.workdir / ("pair%d" % fins)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.spice"
        netlist.write_text(pair_cells(text, fins))
        sized = dataclasses.replace(corner, netlist=netlist, workdir=folder)
        for clock_ghz in spine.CLOCK_GHZ:
            for mode, regen in MODES:
                name = "ja_%s_%s" % (mode, clock_label(clock_ghz))
                deck, stop = sweep_deck(sized, clock_ghz * 1e9, regen, name)
                jobs.append((deck, name, folder / name, stop))
                keys.append((fins, clock_ghz, mode, sized))

    results = run_timed(jobs)

    rows = []
    for (fins, clock_ghz, mode, sized), job, (figures, seconds) in zip(keys, jobs, results):
        name = job[1]
        label = "pair%d_%s_%s" % (fins, mode, clock_label(clock_ghz))
        current = figures.get("spine_current_a")
        if current is None:
            raise spine.BenchError("pair%d/%s: no supply current" % (fins, name))
        power_mw = -current * corner.vdd * 1e3
        row = {"corner": corner.name, "wire": corner.wire, "fins": fins,
               "header_fins": HEADER_RATIO * fins, "clock_ghz": clock_ghz, "mode": mode,
               "power_mw": power_mw, "cpu_s": seconds, "cells": cells}
        if toggling(sized, clock_ghz * 1e9, name):
            gain = float(np.max(spine.jitter_result(sized, clock_ghz * 1e9, name)))
            rise, fall, swing = far_end(sized, clock_ghz * 1e9, name)
            row.update(far_end="toggles", ja_peak=gain, rise_ps=rise * 1e12, fall_ps=fall * 1e12,
                       swing_mv=swing * 1e3)
            spice.report("%s_ja" % label, gain, 5)
            spice.report("%s_rise_ps" % label, rise * 1e12, 4)
            spice.report("%s_fall_ps" % label, fall * 1e12, 4)
        else:
            row.update(far_end="stuck", ja_peak=float("nan"), rise_ps=float("nan"),
                       fall_ps=float("nan"), swing_mv=float("nan"))
            spice.report("%s_stuck" % label, 1)
        spice.report("%s_power_mw" % label, power_mw, 4)
        spice.report("%s_cpu_s" % label, seconds, 4)
        rows.append(row)

    write_csv(corner.workdir / SWEEP_CSV, SWEEP_COLUMNS, rows)
    for fins in PAIR_FINS:
        for mode, _ in MODES:
            picked = [row for row in rows if row["fins"] == fins and row["mode"] == mode]
            if all(row["far_end"] == "toggles" for row in picked):
                spice.report("pair%d_%s_ja_peak" % (fins, mode), max(row["ja_peak"] for row in picked), 5)
            else:
                spice.report("pair%d_%s_stuck_runs" % (fins, mode),
                             sum(row["far_end"] == "stuck" for row in picked))
    print("cells %s, wire %g, header and footer at %d times the inverter"
          % (cells, corner.wire, HEADER_RATIO))
    spice.report("runs", len(rows))
    spice.report("cpu_seconds_runs", sum(row["cpu_s"] for row in rows), 5)
    spice.report("cpu_seconds", children_cpu(), 5)


# ---------------------------------------------------------------------------
# Receiver offsets, pair of the tree
# ---------------------------------------------------------------------------

def receiver(corner):
    text = corner.netlist.read_text()
    fins, header_fins = pair_sizes(text)
    cells = cells_id(text)
    folder = corner.workdir
    band = spine.duty_bands(corner, folder)[OFFSET_CLOCK]

    jobs, keys = [], []
    for mode, regen in MODES:
        for offset in (None, OFFSET_DEVICE):
            name = "offset_%s_%s" % (mode, "none" if offset is None else offset.replace(".", "_"))
            offsets = [] if offset is None else [(offset, OFFSET_V)]
            title = "pair %s, %s" % ("on" if regen else "off",
                                     "no offset" if offset is None else
                                     "%s at %+g mV" % (offset, OFFSET_V * 1e3))
            deck, stop = offset_deck(corner, band, name, offsets, title, regen)
            jobs.append((deck, name, folder / name, stop))
            keys.append((mode, offset))

    results = run_timed(jobs)

    rows, duties = [], {}
    for (mode, offset), job, (_, seconds) in zip(keys, jobs, results):
        measured, clock = spine.duty_result(corner, job[1])
        duties[(mode, offset)] = measured
        rows.append({"corner": corner.name, "wire": corner.wire, "fins": fins,
                     "header_fins": header_fins, "band": band, "clock_ghz": clock / 1e9,
                     "mode": mode, "offset": offset or "none",
                     "rx_p_pct": measured["rx_p"], "rx_n_pct": measured["rx_n"],
                     "line_pct": measured["line"], "cpu_s": seconds, "cells": cells})
        label = "offset_%s_%s" % (mode, "none" if offset is None else "rx")
        for signal in DUTY_SIGNALS:
            spice.report("%s_%s_pct" % (label, signal), measured[signal], 5)
        spice.report("%s_clock_ghz" % label, clock / 1e9, 5)
        spice.report("%s_cpu_s" % label, seconds, 4)

    for mode, _ in MODES:
        for signal in DUTY_SIGNALS:
            shift = duties[(mode, OFFSET_DEVICE)][signal] - duties[(mode, None)][signal]
            spice.report("offset_%s_shift_%s_pct" % (mode, signal), shift, 4)

    write_csv(folder / RECEIVER_CSV, RECEIVER_COLUMNS, rows)
    print("pair %d fins, header and footer %d fins, band %d, cells %s" % (fins, header_fins, band, cells))
    spice.report("cpu_seconds_runs", sum(row["cpu_s"] for row in rows), 5)
    spice.report("cpu_seconds", children_cpu(), 5)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(corner):
    """SPINE_PAIR_SWEEP=receiver runs the offset study, any other value the sweep."""
    if os.environ.get("SPINE_PAIR_SWEEP", "").lower() == "receiver":
        receiver(corner)
    else:
        sweep(corner)
