#!/usr/bin/env python3
# ===========================================================================
# gate.py   far-end pulses under gating and mode switching
# ===========================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mamspineclock import measure, spice, waveform
from mamspineclock import spinebench as spine

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# Only 6.5 GHz is run. Both clocks at 16 phases need about twice the 600
# CPU seconds that a corner may take. The synchroniser and the NAND pair
# have half a period to settle, which is shortest there.
CLOCK            = "6p5"                           # label of spine.DUTY_GHZ
PHASES           = 16
# The ring drifts off the probe's period as the run goes on, so the two
# decks sweep from opposite ends and neighbouring phases run at the same
# time, which keeps the drift from opening a gap in the sweep.
PHASE_ORDER      = [list(range(0, 8)), list(range(15, 7, -1))]
EVENT_CYCLES     = 4                               # DCO cycles from one request to the next
QUIET_CYCLES     = 2                               # far end steady between two gate events
# The ring's period and duty move by up to 0.7 % over the first 2 ns while
# the bias settles, and a first event at 0.7 ns gave the narrowest pulse of
# the whole ss run, so the requests wait for the bias.
FIRST_PS         = 2500
PROBE_PS         = 4500
PROBE_FIT_PS     = 3500
PHASE_GAP        = 1.5                             # widest gap in the sweep, in phase steps
EDGE_PS          = 20                              # request edge, 0 to 100 %
STEP_PS          = 1.0
RUNT_PCT         = 25
LONG_PCT         = 125                             # longer is parked or an edge lost
VECTORS          = ["v(dco)", "v(rx_p)", "v(rx_n)", "v(en_req)", "v(regen_req)", "v(gate_p)",
                    "v(gate_n)", "v(regen_en)"]

# request levels after each event, as (enable, regeneration)
EVENTS           = [("enable_on",  (1, 0)),
                    ("regen_on",   (1, 1)),
                    ("regen_off",  (1, 0)),
                    ("enable_off", (0, 0)),
                    ("both_on",    (1, 1)),
                    ("both_off",   (0, 0))]

WORKERS          = 2


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Pulse measurement
# ---------------------------------------------------------------------------

def pulses(time, value, level, start, stop):
    """Whole pulses between start and stop as (starts, widths, high)."""
    if not stop > start:
        raise ValueError("empty window %g to %g s" % (start, stop))
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    keep = (edges >= start) & (edges <= stop)
    edges, rising = edges[keep], rising[keep]
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    if len(edges) < 2:
        raise ValueError("%d edges between %g and %g s" % (len(edges), start, stop))
    if np.any(rising[1:] == rising[:-1]):
        raise ValueError("edges do not alternate")
    return edges[:-1], np.diff(edges), rising[:-1]


def covers(starts, widths, points):
    """For each pulse, whether it spans any of the points."""
    points = np.asarray(points, dtype=float)
    if points.size == 0:
        return np.zeros(len(starts), bool)
    return np.array([np.any((points > start) & (points < start + width))
                     for start, width in zip(starts, widths)])


def pulse_shares(starts, widths, high, period, parked_high, closed, opened):
    """Share of the period of each pulse, with parked pulses as NaN.

    closed and opened hold the midpoints of the intervals in which the gate
    should be parked and running. A pulse over LONG_PCT of the period is
    parked only at the parked level, over a closed midpoint and no open
    one. Any other long pulse has lost an edge and, like a runt, gets 0.
    A closed midpoint that no parked pulse spans is returned in missing.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    widths = np.asarray(widths, dtype=float)
    high = np.asarray(high, dtype=bool)
    shares = 100.0 * widths / period
    long = shares > LONG_PCT
    parked = (long & (high == parked_high) & covers(starts, widths, closed)
              & ~covers(starts, widths, opened))
    runt = (~long & (shares < RUNT_PCT)) | (long & ~parked)
    result = np.where(runt, 0.0, shares)
    result[parked] = np.nan
    spanned = [np.any(parked & (starts < point) & (starts + widths > point)) for point in closed]
    missing = int(len(closed) - np.count_nonzero(spanned))
    return result, int(np.count_nonzero(runt)), missing


def narrowest(candidates):
    """The candidate (share, label) with the smallest share."""
    candidates = list(candidates)
    if not candidates:
        raise ValueError("no pulses to judge")
    shares = [share for share, _ in candidates]
    if not np.all(np.isfinite(shares)):
        raise ValueError("pulse share is not a number")
    return candidates[int(np.argmin(shares))]


def event_phases(requests, rises, period):
    """Phase of each request after the DCO rise before it, in cycles."""
    rises = np.asarray(rises, dtype=float)
    index = np.searchsorted(rises, requests, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a request comes before the first DCO rise")
    return (np.asarray(requests) - rises[index]) / period


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def spine_lines():
    """The spine bench's splitter-to-receiver path with the enable freed."""
    lines = spine.spine_lines("dco", "vring", "vsup").splitlines()
    kept = [line for line in lines if not line.startswith("Ren ")]
    if len(kept) != len(lines) - 1:
        raise BenchError("enable resistor not found in the spine bench's path")
    return "\n".join(kept) + "\n"


def request_source(name, node, levels):
    """Request on REQUEST_OHM from a PWL with EDGE_PS edges.

    levels holds (time, level) steps, each centred on its time.
    """
    points = ["0 0"]
    state = 0
    for time, level in levels:
        if level == state:
            continue
        low, high = time - 0.5 * EDGE_PS * 1e-12, time + 0.5 * EDGE_PS * 1e-12
        points.append("%.6e %s %.6e %s" % (low, "{vdd}" if state else "0",
                                           high, "{vdd}" if level else "0"))
        state = level
    return ("V%-7s %s_src  0  pwl(%s)\nR%-7s %s_src  %s  %d\n"
            % (name, node, " ".join(points), name, node, node, spine.REQUEST_OHM))


def schedule(rises, period, phases):
    """Request times and events: (time, phase index, event name, levels).

    Cycle c starts at rises[c] while the probe's rises last and is
    extrapolated at the given period after them.
    """
    rises = np.asarray(rises, dtype=float)
    if not len(rises):
        raise ValueError("no DCO rises to place requests on")
    rows = []
    for number, phase in enumerate(phases):
        for order, (event, levels) in enumerate(EVENTS):
            cycle = (number * len(EVENTS) + order) * EVENT_CYCLES
            start = rises[cycle] if cycle < len(rises) else rises[-1] + (cycle - len(rises) + 1) * period
            rows.append((start + phase / PHASES * period, phase, event, levels))
    return rows


def phase_gap(phases):
    """Widest circular gap between phases given in cycles."""
    phases = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if not len(phases):
        raise ValueError("no phases")
    return float(np.max(np.diff(np.concatenate([phases, phases[:1] + 1.0]))))


def gate_deck(corner, band, name, stop, rows, title):
    enable = request_source("en", "en_req", [(row[0], row[3][0]) for row in rows])
    regen = request_source("regen", "regen_req", [(row[0], row[3][1]) for row in rows])
    deck = """* gate and mode switch pulses, band %(band)d, %(title)s
%(inc)s
%(supply)s%(dco)s%(spine)s%(enable)s%(regen)s
.tran %(step)gp %(stop).6e 0 %(step)gp uic
""" % {"band": band, "title": title, "inc": corner.includes(), "supply": spine.SUPPLY_RAMP,
       "dco": spine.dco_lines(band), "spine": spine_lines(), "enable": enable, "regen": regen,
       "step": STEP_PS, "stop": stop}
    return deck + spine.control(name, VECTORS)


def read(corner, name):
    return waveform.read_wrdata(corner.workdir / name / ("%s.txt" % name), VECTORS)


# ---------------------------------------------------------------------------
# Results of one deck
# ---------------------------------------------------------------------------

def intervals(rows):
    """Times at which the far end should be parked, and running.

    The far end follows a request a few gate delays and at least half a
    cycle late, so at each enable request it still shows the state before.
    The first enable follows a parked pulse that began before the window.
    """
    closed, opened = [], []
    previous = 0
    for index, (time, _, _, levels) in enumerate(rows):
        if levels[0] != previous:
            if levels[0] and index:
                closed.append(time)
            elif not levels[0]:
                opened.append(time)
        previous = levels[0]
    return closed, opened


def latencies(time, value, level, rows, period, parked_high):
    """Cycles from each enable request to the far end's change of state.

    That is the first edge out of the parked level after an enable and the
    last edge into it after a disable.
    """
    leave, enter = ("fall", "rise") if parked_high else ("rise", "fall")
    leaving = measure.crossings(time, value, level, leave)
    entering = measure.crossings(time, value, level, enter)
    result = []
    previous = 0
    for request, _, _, levels in rows:
        if levels[0] != previous:
            if levels[0]:
                later = leaving[leaving > request][:1]
            else:
                later = entering[(entering > request)
                                 & (entering < request + EVENT_CYCLES * period)][-1:]
            if not len(later):
                raise BenchError("far end does not follow the request at %g s" % request)
            result.append((later[0] - request) / period)
        previous = levels[0]
    return result


def deck_result(corner, name, rows):
    data = read(corner, name)
    time = data["time"]
    level = corner.vdd / 2
    requests = np.array([row[0] for row in rows])

    # local period from the run's own DCO
    rises = measure.crossings(time, data["v(dco)"], level, "rise")
    local, _, _ = measure.fit_edges(rises[rises >= FIRST_PS * 1e-12])
    phases = event_phases(requests, rises, local)

    closed, opened = intervals(rows)
    candidates, widths_all, runts, missing, count, latency = [], [], 0, 0, 0, []
    for vector, parked_high in (("v(rx_p)", False), ("v(rx_n)", True)):
        starts, widths, high = pulses(time, data[vector], level, requests[0] - local, time[-1])
        shares, runt, lost = pulse_shares(starts, widths, high, local, parked_high, closed, opened)
        runts += runt
        missing += lost
        clock = ~np.isnan(shares)
        count += int(np.count_nonzero(clock))
        widths_all += list(widths[clock & (shares > 0)])
        owner = np.clip(np.searchsorted(requests, starts, side="right") - 1, 0, len(rows) - 1)
        for share, index, is_high in zip(shares[clock], owner[clock], high[clock]):
            candidates.append((share, (rows[index][1], rows[index][2], vector[2:-1],
                                       "high" if is_high else "low")))
        candidates += [(0.0, ("-", "parked state missing", vector[2:-1], ""))] * lost
        latency += latencies(time, data[vector], level, rows, local, parked_high)
    if not widths_all:
        raise BenchError("%s: no far-end clock pulses" % name)
    return {"local": local, "phases": phases, "candidates": candidates, "widths": widths_all,
            "runts": runts, "missing": missing, "count": count, "latency": latency}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def run_timed(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(spice.run_deck_timed, *job) for job in jobs]
        return [future.result() for future in futures]


def main():
    corner = spice.Corner.from_env()
    folder = corner.workdir

    # The band probes run through spine.run_many, which keeps no rusage, so
    # their CPU is taken as one sum from the children waited for meanwhile.
    before = os.times()
    band = spine.duty_bands(corner, folder)[CLOCK]
    after = os.times()
    cpu = {"band_probes": after.children_user + after.children_system
           - before.children_user - before.children_system}

    # The probe is the event decks' own circuit with the gate held closed, so
    # its DCO edges are theirs up to the first request, and requests before
    # its end are placed on them. The ring period still creeps up by 0.2 %
    # over the first 4 ns while the bias settles, so later requests use the
    # period of the probe's last nanosecond.
    stop = PROBE_PS * 1e-12
    job = (gate_deck(corner, band, "probe", stop, [], "gate closed"), "probe", folder / "probe", stop)
    cpu["probe"] = spice.run_deck_timed(*job)[2]
    data = read(corner, "probe")
    rises = measure.crossings(data["time"], data["v(dco)"], corner.vdd / 2, "rise")
    period, _, _ = measure.fit_edges(rises[rises >= PROBE_FIT_PS * 1e-12])

    # events over the decks, run side by side
    plans, jobs = {}, []
    for deck, phases in enumerate(PHASE_ORDER):
        rows = schedule(rises[rises >= FIRST_PS * 1e-12], period, phases)
        stop = spine.whole_ps(rows[-1][0] + (EVENT_CYCLES + 1) * period)
        name = "events_%d" % (deck + 1)
        plans[name] = rows
        jobs.append((gate_deck(corner, band, name, stop, rows, "%d events" % len(rows)),
                     name, folder / name, stop))
    for job, result in zip(jobs, run_timed(jobs)):
        cpu[job[1]] = result[2]
    results = [deck_result(corner, name, rows) for name, rows in plans.items()]

    share, where = narrowest(candidate for result in results for candidate in result["candidates"])
    latency = [cycles for result in results for cycles in result["latency"]]
    gaps = {}
    for event, _ in EVENTS:
        gaps[event] = phase_gap([phase for rows, result in zip(plans.values(), results)
                                 for phase, row in zip(result["phases"], rows) if row[2] == event])
    spice.report("band", band)
    spice.report("period_ps", period * 1e12, 6)
    spice.report("period_run_ps", max(result["local"] for result in results) * 1e12, 6)
    spice.report("events", sum(len(rows) for rows in plans.values()))
    spice.report("pulses", sum(result["count"] for result in results))
    spice.report("widest_pulse_ps", max(max(result["widths"]) for result in results) * 1e12, 5)
    spice.report("narrowest_pulse_ps", min(min(result["widths"]) for result in results) * 1e12, 5)
    spice.report("runts", sum(result["runts"] for result in results))
    spice.report("parked_missing", sum(result["missing"] for result in results))
    spice.report("narrowest_phase", where[0] if where[0] != "-" else -1)
    print("narrowest pulse: phase %s of %d, event %s, %s %s" % (where[0], PHASES, *where[1:]))
    spice.report("latency_min_cycles", min(latency), 4)
    spice.report("latency_max_cycles", max(latency), 4)
    spice.report("phase_gap_max_steps", max(gaps.values()) * PHASES, 3)
    for name, seconds in cpu.items():
        spice.report("cpu_seconds_%s" % name, seconds, 4)
    spice.report("cpu_seconds", sum(cpu.values()), 4)

    # The far end must hold still between two gate events, or a pulse would
    # be read against the wrong request. The drift of the ring after the
    # probe must not leave a gap in the phase sweep.
    quiet = EVENT_CYCLES - (max(latency) - min(latency))
    if quiet < QUIET_CYCLES:
        raise BenchError("far end steady for %.2f cycles between gate events" % quiet)
    if max(gaps.values()) > PHASE_GAP / PHASES:
        raise BenchError("requests leave a gap of %.2f phase steps"
                         % (max(gaps.values()) * PHASES))
    spice.report("min_pulse_pct", share, 4)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, BenchError, spine.BenchError, waveform.WaveformError,
            ValueError) as error:
        print("gate bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
