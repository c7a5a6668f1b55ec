#!/usr/bin/env python3
# ===========================================================================
# dco.py   DCO range, band overlap, fine and prop steps
# ===========================================================================
import csv
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mamspineclock import dcofit, measure, spice, waveform

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

BANDS           = 64
FINE_CODES      = (0, 128, 256, 384, 511)
PROP_FINE       = 256
SETTLE_CYCLES   = 4
MEASURE_CYCLES  = 16
STEPS_PER_CYCLE = 50
RELTOL          = 1e-4
TIME_MARGIN     = 1.25
SOURCE_OHMS     = 1000
LINE_FF         = 2
BANDS_PER_DECK  = 4
WORKERS         = 4
RANGE_GHZ       = (5.0, 6.5)
POWER_TARGET_HZ = 6.5e9

# Period of band b at fine code 0 is about TOP + STEP * (63 - b) at typical.
# Only the time step and stop time come from it, and the process factor
# covers the slow and fast corners with margin.
PERIOD_TOP  = 95e-12
PERIOD_STEP = 5.1e-12
PROCESS_FACTOR = {"tt": 1.0, "ss": 1.7, "ff": 0.6}

CODE_PINS = (["band%d" % bit for bit in range(5, -1, -1)]
             + ["fine%d" % bit for bit in range(8, -1, -1)] + ["prop"])


def pin_levels(band, fine, prop):
    bits = [(band >> bit) & 1 for bit in range(5, -1, -1)]
    bits += [(fine >> bit) & 1 for bit in range(8, -1, -1)]
    return dict(zip(CODE_PINS, bits + [prop]))


def runs_of_band(band):
    runs = [(band, fine, 0) for fine in FINE_CODES]
    runs.append((band, PROP_FINE, 1))
    return runs


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def estimated_period(corner, band):
    factor = PROCESS_FACTOR.get(corner.process.lower(), 1.8)
    return (PERIOD_TOP + PERIOD_STEP * (BANDS - 1 - band)) * factor


def run_file(band, fine, prop):
    return "b%02d_f%03d_p%d.dat" % (band, fine, prop)


def band_deck(corner, bands):
    vdd = corner.vdd
    lines = ["dco bench bands %s" % " ".join(str(band) for band in bands),
             corner.includes(),
             "",
             "* supplies",
             "Vdd    vdd   0 %g" % vdd,
             "Vload  vload 0 %g" % vdd,
             "Ven    en    0 %g" % vdd,
             "",
             "* code levels through the source impedance"]
    first = pin_levels(bands[0], FINE_CODES[0], 0)
    for pin in CODE_PINS:
        lines.append("V%-6s s%-6s 0 %g" % (pin, pin, vdd * first[pin]))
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
              ".ic v(xdco.ring1)=0",
              ".options reltol=%g method=trap chgtol=1e-16 abstol=1e-10" % RELTOL,
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12"]
    index = 0
    stop = None
    for band in bands:
        period = estimated_period(corner, band)
        step = period / STEPS_PER_CYCLE
        stop = (SETTLE_CYCLES + MEASURE_CYCLES + 1) * period * TIME_MARGIN
        for band_code, fine, prop in runs_of_band(band):
            levels = pin_levels(band_code, fine, prop)
            lines += ["alter V%s dc = %g" % (pin, vdd * levels[pin]) for pin in CODE_PINS]
            lines += ["tran %.4g %.6g 0 %.4g" % (step, stop, step),
                      "let ivdd = -i(Vdd)",
                      "wrdata %s v(out) ivdd" % run_file(band_code, fine, prop),
                      "let tran_last = time[length(time)-1]",
                      "echo \"tran_end_%d = $&tran_last\"" % index,
                      "destroy all"]
            index += 1
    lines += ["echo \"tran_end = %.6g\"" % stop, ".endc", ".end", ""]
    return "\n".join(lines), stop


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure_run(corner, folder, band, fine, prop):
    data = waveform.read_wrdata(folder / run_file(band, fine, prop), ["out", "ivdd"])
    edges = measure.crossings(data["time"], data["out"], corner.vdd / 2, "rise")
    edges = edges[SETTLE_CYCLES:]
    if len(edges) < MEASURE_CYCLES + 1:
        raise spice.SimulationError("band %d fine %d prop %d: %d edges after settling"
                                    % (band, fine, prop, len(edges)))
    frequency = measure.frequency(edges)
    resolution = measure.frequency_resolution(edges)
    inside = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
    charge = np_trapz(data["ivdd"][inside], data["time"][inside])
    power = corner.vdd * charge / (data["time"][inside][-1] - data["time"][inside][0])
    return frequency, resolution, power


def np_trapz(values, times):
    return float(((values[1:] + values[:-1]) * (times[1:] - times[:-1])).sum() / 2)
