# ===========================================================================
# repeater.py   spine with mid-line repeaters beside the single span
# ===========================================================================
import csv
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mamspineclock import spice
from mamspineclock import spinebench as bench

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

BLOCKS           = ["spine_half_line", "spine_repeater"]
SPINES           = ["single", "repeater"]
MODES            = [("regen", True), ("plain", False)]
DUTY_SIGNALS     = ["rx_p", "rx_n", "line"]
CSV_NAME         = "repeater.csv"


class StudyError(bench.BenchError):
    pass


# ---------------------------------------------------------------------------
# Spine paths
# ---------------------------------------------------------------------------

FRONT = """
Xspl     %(src)s  %(rail)s  split_p  split_n  %(sup)s  0  splitter
Xgate    split_p  split_n  en_req  regen_req  gate_p  gate_n  regen_en  %(sup)s  0  gate
Xdrv     gate_p   gate_n   line_p  line_n  %(sup)s  0  spine_driver
"""

SINGLE = """Xlinep   line_p   far_p    0  spine_line
Xlinen   line_n   far_n    0  spine_line
"""

# The repeater inverts, so the true line's second half is driven from the
# complement's first half and each far end keeps its polarity.
REPEATED = """Xhalfp1  line_p   mid_p    0  spine_half_line
Xhalfn1  line_n   mid_n    0  spine_half_line
Xrep     mid_p    mid_n    rep_p  rep_n  regen_en  %(sup)s  0  spine_repeater
Xhalfp2  rep_p    far_p    0  spine_half_line
Xhalfn2  rep_n    far_n    0  spine_half_line
"""

BACK = """Xpair    far_p    far_n    regen_en  %(sup)s  0  farend_pair
Xrxp     far_p    rx_p     %(sup)s  0  farend_rx
Xrxn     far_n    rx_n     %(sup)s  0  farend_rx
Ctapp    rx_p     0  {%(tap)gf*cscale}
Ctapn    rx_n     0  {%(tap)gf*cscale}
Ren      %(sup)s  en_req     %(req)d
"""


def spine_path(spine, source, rail, supply):
    """Splitter to far-end receivers of either spine, gate enabled."""
    if spine not in SPINES:
        raise StudyError("no spine %s" % spine)
    middle = SINGLE if spine == "single" else REPEATED
    return (FRONT + middle + BACK) % {"src": source, "rail": rail, "sup": supply,
                                      "tap": bench.TAP_FF, "req": bench.REQUEST_OHM}


def includes(corner, spine):
    return corner.includes(*BLOCKS) if spine == "repeater" else corner.includes()


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def jitter_deck(corner, clock_hz, regen, name, spine, rail):
    """Tone deck of the spine bench, with either spine behind the source."""
    if spine == "single":
        return bench.jitter_deck(corner, clock_hz, regen, name, rail)
    return bench.jitter_deck(corner, clock_hz, regen, name, rail,
                             path=spine_path(spine, "dco", "vsr", "vsp"),
                             includes=includes(corner, spine))


def duty_deck(corner, band, regen, name, spine):
    """Duty deck of the spine bench without offsets, in either mode."""
    stop = bench.whole_ps(bench.DUTY_START_PS * 1e-12 + (bench.DUTY_CYCLES + 1) / 4.5e9)
    deck = """* spine duty cycle, band %(band)d, %(spine)s spine, far-end pair %(mode)s
%(inc)s
%(supply)s%(dco)s%(path)s%(regen)s
.tran %(step)gp %(stop).6e uic
""" % {"band": band, "spine": spine, "mode": "on" if regen else "off",
       "inc": includes(corner, spine), "supply": bench.SUPPLY_RAMP, "dco": bench.dco_lines(band),
       "path": spine_path(spine, "dco", "vring", "vsup"), "regen": bench.regen_line(regen, "vsup"),
       "step": bench.DUTY_STEP_PS, "stop": stop}
    deck += bench.control(name, bench.DUTY_VECTORS)
    return deck, stop


def clock_label(clock_ghz):
    return ("%.1f" % clock_ghz).replace(".", "p")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_timed(jobs):
    """Run (deck, name, folder, stop) jobs two at a time: [(figures, CPU s)]."""
    with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        futures = [pool.submit(spice.run_deck_timed, *job) for job in jobs]
        return [(future.result()[0], future.result()[2]) for future in futures]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_csv(path, rows):
    columns = list(rows[0])
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("%.6g" % value if isinstance(value, float) else value)
                             for key, value in row.items()})


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(corner):
    folder = corner.workdir
    spice.report("wire", corner.wire, 3)

    # The probes run alone through the bench's own search, which does not
    # return each run's CPU, so their share is the children's CPU around it.
    before = children_cpu()
    rails = {}
    bands = bench.duty_bands(corner, folder, rails)
    probe_cpu = children_cpu() - before
    rail = rails[bands["6p5"]]
    spice.report("ring_rail_v", rail, 4)
    probes = len([path for path in folder.glob("probe_band*") if path.is_dir()])
    for label, band in bands.items():
        spice.report("duty_band_%s" % label, band)

    # decks
    jobs, keys = [], []
    for spine in SPINES:
        for mode, regen in MODES:
            for clock_ghz in bench.CLOCK_GHZ:
                name = "ja_%s_%s_%s" % (spine, mode, clock_label(clock_ghz))
                deck, stop = jitter_deck(corner, clock_ghz * 1e9, regen, name, spine, rail)
                jobs.append((deck, name, folder / name, stop))
                keys.append(("ja", spine, mode, clock_ghz))
            for label, band in bands.items():
                name = "duty_%s_%s_%s" % (spine, mode, label)
                deck, stop = duty_deck(corner, band, regen, name, spine)
                jobs.append((deck, name, folder / name, stop))
                keys.append(("duty", spine, mode, label))
    results = run_timed(jobs)

    # figures
    rows = {(spine, mode): {"corner": corner.name, "wire": corner.wire, "spine": spine,
                            "mode": mode, "cpu_s": 0.0}
            for spine in SPINES for mode, _ in MODES}
    for (kind, spine, mode, point), job, (figures, seconds) in zip(keys, jobs, results):
        row = rows[(spine, mode)]
        row["cpu_s"] += seconds
        name = job[1]
        if kind == "ja":
            gain = float(np.max(bench.jitter_result(corner, point * 1e9, name)))
            row["ja_%s" % clock_label(point)] = gain
            spice.report(name, gain, 4)
            if point == bench.POWER_GHZ:
                row["power_mw"] = bench.spine_power(figures, corner.vdd, rail) * 1e3
        else:
            duties, clock = bench.duty_result(corner, name)
            row["clock_%s_ghz" % point] = clock / 1e9
            for signal in DUTY_SIGNALS:
                row["duty_%s_%s_pct" % (point, signal)] = duties[signal]
                spice.report("%s_%s_pct" % (name, signal), duties[signal], 5)
        spice.report("cpu_seconds_%s" % name, seconds, 4)

    for row in rows.values():
        prefix = "%s_%s" % (row["spine"], row["mode"])
        row["ja_peak"] = max(row["ja_%s" % clock_label(clock)] for clock in bench.CLOCK_GHZ)
        spice.report("ja_peak_%s" % prefix, row["ja_peak"], 4)
        spice.report("power_%s_mw" % prefix, row["power_mw"], 4)
        spice.report("cpu_seconds_%s" % prefix, row["cpu_s"], 4)

    ordered = ["corner", "wire", "spine", "mode", "ja_peak"]
    ordered += ["ja_%s" % clock_label(clock) for clock in bench.CLOCK_GHZ]
    ordered += ["clock_%s_ghz" % label for label in bench.DUTY_GHZ]
    ordered += ["duty_%s_%s_pct" % (label, signal) for label in bench.DUTY_GHZ for signal in DUTY_SIGNALS]
    ordered += ["power_mw", "cpu_s"]
    write_csv(folder / CSV_NAME, [{key: row[key] for key in ordered} for row in rows.values()])

    spice.report("probe_runs", probes)
    spice.report("cpu_seconds_probes", probe_cpu, 4)
    spice.report("study_runs", len(jobs) + probes)
    spice.report("cpu_seconds", probe_cpu + sum(seconds for _, seconds in results), 4)
