#!/usr/bin/env python3
# ===========================================================================
# blocks.py   divider, detector and reference buffer checks
# ===========================================================================
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mamspineclock import measure, spice, waveform  # noqa: E402

LEAVES = ["tspc23", "bbpd", "refbuf"]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"

# Corners for a run by hand, as in the locked limits
CORNERS = {
    "tt": ("tt_0p70v_25c",   "tt", 0.700,  25, 1.0),
    "ss": ("ss_0p665v_125c", "ss", 0.665, 125, 1.2),
    "ff": ("ff_0p735v_m40c", "ff", 0.735, -40, 0.8),
}

DIVIDE_GHZ    = 6.5
FMAX_GHZ      = [8.0, 9.0, 10.0]
PROGRAMS      = [4, 10]
FB_PERIODS    = 3
START_CYCLES  = 15
EDGE          = 15e-12
REF_PERIOD    = 4e-9
SEARCH_STEPS  = 12
SEEDS         = [1, 2, 3, 4, 5]
SIGMA_VT      = 0.010


class CheckError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corner and deck parts
# ---------------------------------------------------------------------------

def corner_by_hand(key, folder):
    name, process, vdd, temp, scale = CORNERS[key]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(".include %s\n.temp %g\n.param vdd=%g rscale=%g cscale=%g\n"
                      % (MODELS / ("7nm_%s.pm" % process.upper()), temp, vdd, scale, scale))
    netlist = folder / "cells.sp"
    netlist.write_text("\n".join((spice.BLOCKS / ("%s.sp" % leaf)).read_text() for leaf in LEAVES))
    return spice.Corner(name=name, process=process, vdd=vdd, temp=temp, rscale=scale,
                        cscale=scale, header=header, netlist=netlist, workdir=folder)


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


def control(stop, step, vectors, data, extra="", start=""):
    return """
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran %g %g 0 %g %s
%s
wrdata %s %s
%s
.endc
.end
""" % (step, stop, step, start, extra, data, " ".join(vectors), spice.tran_end_lines())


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

def divider_deck(corner, frequency, programs):
    period = 1.0 / frequency
    # release while in is low, so the next rising in edge is the first counted
    release = math.ceil(1e-9 / period) * period + 0.1 * period
    longest = START_CYCLES + (FB_PERIODS + 1.5) * (16 + max(programs))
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
    deck = "\n".join(lines) + control(stop, step, vectors, "divider.txt", start="uic")
    return deck, stop, release, period


def check_divider(corner, frequency, programs=PROGRAMS, name="divider"):
    deck, stop, release, period = divider_deck(corner, frequency, programs)
    spice.run_deck(deck.replace("divider.txt", name + ".txt"), name, corner.workdir, stop)
    names = []
    for k in range(len(programs)):
        names += ["v(in%d)" % k, "v(fb%d)" % k, "i(Vdd%d)" % k]
    data = read(corner.workdir, name, names)
    time = data["time"]
    level = corner.vdd / 2
    results = []
    for k, program in enumerate(programs):
        clock = measure.crossings(time, data["v(in%d)" % k], level, "rise")
        fb = measure.crossings(time, data["v(fb%d)" % k], level, "rise")
        if np.any(fb < release):
            raise CheckError("fb%d toggled while restart was high" % k)
        if len(fb) < FB_PERIODS + 1:
            raise CheckError("fb%d: %d edges, need %d" % (k, len(fb), FB_PERIODS + 1))
        counts = [int(np.sum((clock > a) & (clock <= b))) for a, b in zip(fb, fb[1:])]
        counts = counts[:FB_PERIODS]
        after = clock[clock > release + 25e-12]
        first = int(np.sum(after < fb[0]))

        # power over whole fb periods
        window = (time >= fb[0]) & (time <= fb[FB_PERIODS])
        current = -np.trapezoid(data["i(Vdd%d)" % k][window], time[window]) / (fb[FB_PERIODS] - fb[0])
        results.append({"program": program, "counts": counts, "first": first,
                        "power": current * corner.vdd, "delay": fb[0] - after[first - 1]})
    return results


def divides_right(results):
    return all(all(count == 16 + item["program"] for count in item["counts"])
               and item["first"] == START_CYCLES for item in results)


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------

def detector_deck(corner, offset, history, delvt=None):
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
    return deck + control(stop, 1e-12, vectors, "detector.txt"), stop


def mismatch(deck, delvt):
    """Give every device of the bbpd copy its own threshold offset."""
    text = (spice.BLOCKS / "bbpd.sp").read_text()
    out = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Nm") and "nfin=" in line:
            shift = delvt[fields[0]]
            line = line.replace("nfin=", "delvtrand=%.6f nfin=" % shift, 1)
        out.append(line.replace(".subckt bbpd ", ".subckt bbpd_mm ").replace(".ends bbpd", ".ends bbpd_mm"))
    return deck.replace("sup 0 bbpd\n", "sup 0 bbpd_mm\n") + "\n" + "\n".join(out) + "\n"


def detector_run(corner, offset, history, delvt=None, tag=""):
    deck, stop = detector_deck(corner, offset, history, delvt)
    name = "detector%s" % tag
    spice.run_deck(deck.replace("detector.txt", name + ".txt"), name, corner.workdir, stop)
    data = read(corner.workdir, name, ["v(clk)", "v(d)", "v(early)", "v(late)"])
    time = data["time"]
    level = corner.vdd / 2
    clk = measure.crossings(time, data["v(clk)"], level, "rise")
    d = measure.crossings(time, data["v(d)"], level, "rise")
    if len(clk) != 2 or len(d) != 1:
        raise CheckError("detector: %d clk and %d d edges, need two and one" % (len(clk), len(d)))
    late = data["v(late)"][-1] > level
    early = data["v(early)"][-1] > level
    if late == early:
        raise CheckError("detector: early and late equal at offset %g" % offset)
    settled = "v(late)" if late else "v(early)"
    rise = measure.crossings(time, data[settled], level, "rise")
    rise = rise[rise > clk[1]]
    delay = rise[0] - clk[1] if len(rise) else float("nan")
    return late, clk[1] - d[0], delay


def detector_threshold(corner, history, delvt=None, tag=""):
    """Offsets at the source and at the pins where the decision turns."""
    low, high = -20e-12, 30e-12
    late_low, pin_low, _ = detector_run(corner, low, history, delvt, tag)
    late_high, pin_high, _ = detector_run(corner, high, history, delvt, tag)
    if late_low or not late_high:
        raise CheckError("detector: no decision change between %g and %g s" % (low, high))
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        late, pin, _ = detector_run(corner, middle, history, delvt, tag)
        if late:
            high, pin_high = middle, pin
        else:
            low, pin_low = middle, pin
    return low, high, pin_low, pin_high


# ---------------------------------------------------------------------------
# Reference buffer
# ---------------------------------------------------------------------------

def refbuf_deck(corner, edge):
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
    return "\n".join(lines) + control(stop, 1e-12, vectors, "refbuf.txt"), stop


def check_refbuf(corner, edge, name):
    deck, stop = refbuf_deck(corner, edge)
    spice.run_deck(deck.replace("refbuf.txt", name + ".txt"), name, corner.workdir, stop)
    data = read(corner.workdir, name, ["v(ref_in)", "v(ref)", "i(Vdut)"])
    time, out = data["time"], data["v(ref)"]
    vdd = corner.vdd
    low = measure.crossings(time, out, 0.2 * vdd, "rise")
    high = measure.crossings(time, out, 0.8 * vdd, "rise")
    fall_high = measure.crossings(time, out, 0.8 * vdd, "fall")
    fall_low = measure.crossings(time, out, 0.2 * vdd, "fall")
    source = measure.crossings(time, data["v(ref_in)"], vdd / 2, "rise")
    middle = measure.crossings(time, out, vdd / 2, "rise")
    if min(len(low), len(high), len(fall_high), len(fall_low), len(source), len(middle)) < 2:
        raise CheckError("%s: reference edges missing" % name)
    window = time >= source[0]
    span = time[window][-1] - time[window][0]
    current = -np.trapezoid(data["i(Vdut)"][window], time[window]) / span
    return {"rise": high[1] - low[1], "fall": fall_low[1] - fall_high[1],
            "delay": middle[1] - source[1],
            "duty": measure.duty_cycle(time[window], out[window], vdd / 2),
            "power": current * vdd}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--only", choices=["divider", "fmax", "detector", "mismatch", "refbuf"],
                        action="append")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_DIR"):
        corner = spice.Corner.from_env()
    else:
        folder = args.dir or "build/blocks/%s" % CORNERS[args.corner][0]
        corner = corner_by_hand(args.corner, folder)
    wanted = set(args.only or ["divider", "fmax", "detector", "refbuf"])

    try:
        if "divider" in wanted:
            results = check_divider(corner, DIVIDE_GHZ * 1e9)
            for item in results:
                print("# p = %d: fb periods %s input cycles, first fb edge on input edge %d"
                      % (item["program"], item["counts"], item["first"]))
            if not divides_right(results):
                raise CheckError("divider miscounts at %.2f GHz" % DIVIDE_GHZ)
            for item in results:
                spice.report("div_p%d_ratio" % item["program"], item["counts"][0])
                spice.report("div_p%d_power_uw" % item["program"], item["power"] * 1e6)
            spice.report("div_start_cycles", results[0]["first"])
            spice.report("div_clk_to_fb_ps", results[0]["delay"] * 1e12)

        if "fmax" in wanted:
            best = None
            for ghz in FMAX_GHZ:
                results = check_divider(corner, ghz * 1e9, name="fmax%d" % int(ghz * 10))
                good = divides_right(results)
                print("# %.1f GHz: %s" % (ghz, "right" if good else "wrong %s" %
                                         [item["counts"] for item in results]))
                if not good:
                    break
                best = ghz
            if best is None:
                raise CheckError("divider fails at %.1f GHz" % FMAX_GHZ[0])
            spice.report("div_fmax_ghz", best)

        if "detector" in wanted:
            edges = {}
            for history in ("low", "high"):
                edges[history] = detector_threshold(corner, history, tag="_" + history)
            pins = [0.5 * (item[2] + item[3]) for item in edges.values()]
            spice.report("pd_offset_ps", 1e12 * np.mean(pins))
            spice.report("pd_hysteresis_ps", 1e12 * (pins[1] - pins[0]))
            spice.report("pd_offset_resolution_ps",
                         1e12 * max(abs(item[3] - item[2]) for item in edges.values()))
            for sign, label, history in ((1, "late", "low"), (-1, "early", "high")):
                late, pin, delay = detector_run(corner, sign * 30e-12 + 6e-12, history,
                                                tag="_" + label)
                if late != (sign > 0) or not math.isfinite(delay):
                    raise CheckError("detector: wrong or missing %s decision" % label)
                spice.report("pd_delay_%s_ps" % label, delay * 1e12)

            # regeneration near the threshold, from the slowest decision
            slowest = {}
            for step_ps in (1.0, 0.01):
                for sign, history in ((1, "low"), (-1, "high")):
                    low, high = edges[history][:2]
                    source = (high if sign > 0 else low) + sign * (step_ps - 0.005) * 1e-12
                    late, pin, delay = detector_run(corner, source, history, tag="_near")
                    if late != (sign > 0) or not math.isfinite(delay):
                        raise CheckError("detector: wrong decision %g ps from threshold" % step_ps)
                    print("# %+.2f ps from threshold: %s after %.2f ps"
                          % (sign * step_ps, "late" if late else "early", delay * 1e12))
                    slowest[step_ps] = max(slowest.get(step_ps, 0.0), delay)
            spice.report("pd_tau_ps", 1e12 * (slowest[0.01] - slowest[1.0]) / math.log(100.0))

        if "mismatch" in wanted:
            nominal = None
            offsets = []
            names = [line.split()[0] for line in (spice.BLOCKS / "bbpd.sp").read_text().splitlines()
                     if line.startswith("Nm")]
            for seed in SEEDS:
                generator = np.random.default_rng(seed)
                delvt = {name: generator.normal(0.0, SIGMA_VT) for name in names}
                _, _, pin_low, pin_high = detector_threshold(corner, "low", delvt,
                                                             tag="_seed%d" % seed)
                offsets.append(0.5e12 * (pin_low + pin_high))
                print("# seed %d: threshold %.3f ps" % (seed, offsets[-1]))
            spice.report("pd_offset_sigma_ps", np.std(offsets, ddof=1))
            spice.report("pd_offset_worst_ps", max(offsets, key=abs))

        if "refbuf" in wanted:
            for edge in (20e-12, 50e-12):
                item = check_refbuf(corner, edge, "refbuf%d" % int(edge * 1e12))
                tag = "%dps" % int(edge * 1e12)
                spice.report("ref_rise_ps_%s" % tag, item["rise"] * 1e12)
                spice.report("ref_fall_ps_%s" % tag, item["fall"] * 1e12)
                spice.report("ref_delay_ps_%s" % tag, item["delay"] * 1e12)
                spice.report("ref_duty_pct_%s" % tag, item["duty"])
                spice.report("ref_power_uw_%s" % tag, item["power"] * 1e6)
    except (CheckError, spice.SimulationError, ValueError) as error:
        print("blocks: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
