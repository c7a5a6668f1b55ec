#!/usr/bin/env python3
# ===========================================================================
# bank_check.py   proportional bank's full scale, one band at typical
# ===========================================================================
import argparse
import math
import shutil
import sys
from pathlib import Path

from mamspineclock import blockfit, dcobench, dcofit, measure, spice, waveform

BAND        = 40
LOW_CODE    = 3
FULL_SCALE  = dcobench.PROP_FULL
# A binary bank of four bits steps five times its two lower bits at full
# scale. The lowest bit alone reads to about a tenth of itself, so the
# two lower bits are the reference, and 3.5 to 6.5 holds any working bank
# and no bank with a dead upper bit (at most 7/3).
RATIO_RANGE = (3.5, 6.5)


class CheckError(RuntimeError):
    pass


def typical_corner(folder):
    """The kit's typical corner with the bias and DCO blocks, written into folder."""
    folder = Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* tt_0p70v_25c\n.include %s\n.temp 25\n.param vdd=0.7\n"
                      ".param rscale=1.0\n.param cscale=1.0\n" % (blockfit.KIT / "7nm_TT.pm"))
    netlist.write_text("".join(".include %s\n" % (spice.BLOCKS / ("%s.sp" % name))
                               for name in ("bias", "dco")))
    return spice.Corner(name="tt_0p70v_25c", process="tt", vdd=0.7, temp=25.0, rscale=1.0,
                        cscale=1.0, header=header, netlist=netlist, workdir=folder)


def full_scale_ratio(steps):
    """Full-scale step of the bank over that of its two lower bits, from {code: (step, error)}."""
    try:
        unit, full = steps[LOW_CODE][0], steps[FULL_SCALE][0]
    except (KeyError, IndexError, TypeError):
        raise CheckError("the bank steps lack code %d or code %d" % (LOW_CODE, FULL_SCALE)) from None
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (unit, full)):
        raise CheckError("a bank step is not a number")
    if unit == 0:
        raise CheckError("the two lower bank bits do not move the DCO")
    return full / unit


def verdict(ratio):
    low, high = RATIO_RANGE
    if not low <= ratio <= high:
        raise CheckError("proportional bank full scale is %.2f times its two lower bits, "
                         "outside %g to %g" % (ratio, low, high))


def main(arguments):
    parser = argparse.ArgumentParser(prog="bank_check.py")
    parser.add_argument("--work", type=Path, default=Path("build/bank_check"))
    options = parser.parse_args(arguments)
    if options.work.exists():
        shutil.rmtree(options.work)
    options.work.mkdir(parents=True)
    corner = typical_corner(options.work)

    # full scale and the two lower bits, each between two runs at code 0
    segments = [(dcobench.PROP_FINE, 0, 0)]
    for code in (LOW_CODE, FULL_SCALE):
        segments += [(dcobench.PROP_FINE, code, dcobench.BANK_SETTLE),
                     (dcobench.PROP_FINE, 0, dcobench.BANK_SETTLE)]
    period = dcobench.estimated_period(corner, BAND)
    times, stop = dcobench.schedule(segments, period, False)
    text = dcobench.sequence_deck(corner, "bank check band %d" % BAND, BAND, segments, times,
                                  period, stop, "bank.dat")
    _, _, seconds = spice.run_deck_timed(text, "bank", options.work, stop)

    data = waveform.read_wrdata(options.work / "bank.dat", ["out"])
    edges = measure.crossings(data["time"], data["out"], corner.vdd / 2, "rise")
    found = []
    for number, ((_, _, settle), (start, end)) in enumerate(zip(segments, times)):
        begin = end - dcobench.SEGMENT_CYCLES * period if number == 0 else start + settle * period
        found.append(dcobench.window(edges, begin, end, "segment %d" % number))
    ratio = full_scale_ratio(dcobench.bank_steps(list(zip(segments, found))))
    spice.report("bank_full_scale_ratio", ratio)
    spice.report("cpu_seconds", seconds)
    verdict(ratio)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CheckError, spice.SimulationError, dcofit.FitError, ValueError) as error:
        print("bank check failed: %s" % error, file=sys.stderr)
        sys.exit(1)
