#!/usr/bin/env python3
# ===========================================================================
# repeater_study.py   table of the repeater spine study runs
# ===========================================================================
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"]
WIRES   = [1, 2]
SPINES  = ["single", "repeater"]
MODES   = ["regen", "plain"]
CLOCKS  = ["5p0", "5p5", "6p0", "6p5"]
BANDS   = ["5p0", "6p5"]
SIGNALS = ["rx_p", "rx_n", "line"]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

COLUMNS = [("corner", "%-15s"), ("wire", "%4s"), ("spine", "%-8s"), ("pair", "%-4s"),
           ("JA peak", "%7s"), ("JA 6.5", "%6s"),
           ("rx_p 5.0", "%8s"), ("rx_n 5.0", "%8s"), ("line 5.0", "%8s"),
           ("rx_p 6.5", "%8s"), ("rx_n 6.5", "%8s"), ("line 6.5", "%8s"),
           ("mW", "%6s"), ("CPU s", "%6s")]


class InputError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Run logs
# ---------------------------------------------------------------------------

def expected_figures():
    names = ["wire", "cpu_seconds", "cpu_seconds_probes"]
    for spine in SPINES:
        for mode in MODES:
            prefix = "%s_%s" % (spine, mode)
            names += ["ja_peak_%s" % prefix, "power_%s_mw" % prefix, "cpu_seconds_%s" % prefix]
            names += ["ja_%s_%s" % (prefix, clock) for clock in CLOCKS]
            names += ["duty_%s_%s_%s_pct" % (prefix, band, signal) for band in BANDS for signal in SIGNALS]
    return names


def parse_log(text, source):
    """Figures of one study log. Any line that is not `name = number` is refused."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise InputError("%s:%d: not a figure: %s" % (source, number, line.strip()[:80]))
        try:
            value = float(match.group(2))
        except ValueError:
            raise InputError("%s:%d: %s is not a number" % (source, number, match.group(2))) from None
        if not math.isfinite(value):
            raise InputError("%s:%d: %s is not finite" % (source, number, match.group(1)))
        if match.group(1) in figures:
            raise InputError("%s:%d: %s given twice" % (source, number, match.group(1)))
        figures[match.group(1)] = value
    absent = [name for name in expected_figures() if name not in figures]
    if absent:
        raise InputError("%s: no %s (%d figures missing)" % (source, absent[0], len(absent)))
    return figures


def run_log(root, corner, wire):
    """command.log of the one spine run under root/CORNER_wireW."""
    base = Path(root) / ("%s_wire%d" % (corner, wire)) / "spec" / "spine"
    runs = sorted(path for path in base.glob("%s*" % corner) if path.is_dir()) if base.is_dir() else []
    if len(runs) != 1:
        raise InputError("%s: %d runs of the spine bench at %s, expected one" % (base, len(runs), corner))
    log = runs[0] / "command.log"
    if not log.is_file():
        raise InputError("%s: no such file" % log)
    return log


def read_run(root, corner, wire):
    log = run_log(root, corner, wire)
    figures = parse_log(log.read_text(errors="replace"), log)
    if figures["wire"] != wire:
        raise InputError("%s: run at wire=%g, folder says %d" % (log, figures["wire"], wire))
    return figures


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def table_rows(runs):
    """One row a corner, wire, spine and mode, from {(corner, wire): figures}."""
    rows = []
    for (corner, wire), figures in runs.items():
        for spine in SPINES:
            for mode in MODES:
                prefix = "%s_%s" % (spine, mode)
                row = [corner, "%d" % wire, spine, "on" if mode == "regen" else "off",
                       "%.3f" % figures["ja_peak_%s" % prefix], "%.3f" % figures["ja_%s_6p5" % prefix]]
                row += ["%.2f" % figures["duty_%s_%s_%s_pct" % (prefix, band, signal)]
                        for band in BANDS for signal in SIGNALS]
                row += ["%.3f" % figures["power_%s_mw" % prefix],
                        "%.0f" % figures["cpu_seconds_%s" % prefix]]
                rows.append(row)
    return rows


def format_table(rows):
    lines = ["  ".join(form % title for title, form in COLUMNS)]
    lines += ["  ".join(form % cell for (_, form), cell in zip(COLUMNS, row)) for row in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Repeater spine study table")
    parser.add_argument("--root", default="build/repeater")
    parser.add_argument("--out", default="build/repeater/table.txt")
    args = parser.parse_args(argv)

    try:
        runs = {(corner, wire): read_run(args.root, corner, wire) for corner in CORNERS for wire in WIRES}
    except InputError as error:
        print("repeater study: %s" % error, file=sys.stderr)
        return 2

    text = format_table(table_rows(runs))
    cpu = sum(figures["cpu_seconds"] for figures in runs.values())
    text += "\n%d runs, %.0f CPU s in ngspice (%.1f min)\n" % (len(runs), cpu, cpu / 60)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
