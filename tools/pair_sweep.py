#!/usr/bin/env python3
# ===========================================================================
# pair_sweep.py   far-end pair sweep table, choice and figure
# ===========================================================================
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamspineclock import pairsweep  # noqa: E402
from mamspineclock import spinebench as spine  # noqa: E402

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CORNERS     = ["tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"]
WIRES       = [1, 2]
TEXT        = ["corner", "mode", "far_end", "cells"]
STUCK       = ["ja_peak", "rise_ps", "fall_ps", "swing_mv"]     # no value when the far end is stuck
WHOLE       = ["fins", "header_fins"]
FIGURE      = "doc/figures/far_end_pair_sweep.png"
STUCK_Y     = 1.45                  # stuck runs are marked at this JA
OFF_SCALE_Y = 1.40                  # and larger gains are clipped here


class InputError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Sweep CSVs
# ---------------------------------------------------------------------------

def sweep_path(root, corner, wire):
    """CSV of one run; signoff names the run folder CORNER_wire_2.0 when wire is set."""
    spine_folder = Path(root) / ("%s_wire%d" % (corner, wire)) / "spec" / "spine"
    found = sorted(spine_folder.glob("%s*/%s" % (corner, pairsweep.SWEEP_CSV)))
    if len(found) > 1:
        raise InputError("%s: %d sweep CSVs" % (spine_folder, len(found)))
    return found[0] if found else spine_folder / corner / pairsweep.SWEEP_CSV


def read_sweep(path, corner, wire):
    """Rows of one sweep CSV, refused unless every size, clock and mode is there once."""
    path = Path(path)
    if not path.is_file():
        raise InputError("%s: no such file" % path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != pairsweep.SWEEP_COLUMNS:
            raise InputError("%s: columns %s" % (path, reader.fieldnames))
        rows = []
        for number, raw in enumerate(reader, 2):
            row = {}
            try:
                for column in pairsweep.SWEEP_COLUMNS:
                    text = raw[column]
                    if text is None or text == "":
                        raise ValueError("empty %s" % column)
                    if column in TEXT:
                        row[column] = text
                    elif column in WHOLE:
                        row[column] = int(text)
                    else:
                        row[column] = float(text)
                if row["far_end"] not in ("toggles", "stuck"):
                    raise ValueError("far end '%s'" % row["far_end"])
                for column, value in row.items():
                    if isinstance(value, float) and not math.isfinite(value) and \
                            not (row["far_end"] == "stuck" and column in STUCK and math.isnan(value)):
                        raise ValueError("%s is not finite" % column)
            except ValueError as error:
                raise InputError("%s line %d: %s" % (path, number, error)) from None
            if row["corner"] != corner or row["wire"] != wire:
                raise InputError("%s line %d: %s at wire %g, expected %s at wire %d"
                                 % (path, number, row["corner"], row["wire"], corner, wire))
            rows.append(row)

    keys = [(row["fins"], row["clock_ghz"], row["mode"]) for row in rows]
    expected = {(fins, clock, mode) for fins in pairsweep.PAIR_FINS for clock in spine.CLOCK_GHZ
                for mode, _ in pairsweep.MODES}
    if len(keys) != len(set(keys)) or set(keys) != expected:
        raise InputError("%s: %d runs, expected each of %d once" % (path, len(keys), len(expected)))
    return rows


# ---------------------------------------------------------------------------
# Choice of size
# ---------------------------------------------------------------------------

def gain(row):
    return row["ja_peak"] if row["far_end"] == "toggles" else math.inf


def mode_differences(rows, wire):
    """JA with the pair on less JA with it off, by (fins, corner, clock).

    A stuck far end in either mode counts as an infinite difference.
    """
    gains = {(row["fins"], row["corner"], row["clock_ghz"], row["mode"]): gain(row)
             for row in rows if row["wire"] == wire}
    differences = {}
    for fins, corner, clock, mode in gains:
        if mode == "regen":
            on, off = gains[(fins, corner, clock, "regen")], gains[(fins, corner, clock, "plain")]
            differences[(fins, corner, clock)] = math.inf if math.inf in (on, off) else on - off
    return differences


def choose(rows):
    """Pair size by the rule of the note: (fins, met, worst nominal, worst doubled).

    A size is usable only when the far end toggles in both modes at every
    corner, clock and load. Of the usable sizes, those with JA on at or
    below JA off at nominal loads for every corner and clock qualify, and
    the one whose worst on-less-off difference with doubled loads is lowest
    is taken, the smaller on a tie. With none qualifying, the usable size
    lowest in that doubled-load difference is taken and met is False.
    """
    nominal = mode_differences(rows, 1)
    doubled = mode_differences(rows, 2)
    sizes = sorted({fins for fins, _, _ in nominal if fins > 0})
    if not sizes:
        raise InputError("no pair size with nominal loads")
    worst_nominal = {fins: max(value for key, value in nominal.items() if key[0] == fins) for fins in sizes}
    worst_doubled = {}
    for fins in sizes:
        values = [value for key, value in doubled.items() if key[0] == fins]
        if not values:
            raise InputError("pair of %d fins has no doubled-load runs" % fins)
        worst_doubled[fins] = max(values)
    usable = [fins for fins in sizes if math.isfinite(worst_nominal[fins] + worst_doubled[fins])]
    if not usable:
        raise InputError("the far end stuck with every pair size")
    met = [fins for fins in usable if worst_nominal[fins] <= 0.0]
    fins = min(met or usable, key=lambda size: (worst_doubled[size], size))
    return fins, bool(met), worst_nominal[fins], worst_doubled[fins]


def size_lines(rows):
    """Worst on-less-off difference of each size, nominal and doubled."""
    nominal = mode_differences(rows, 1)
    doubled = mode_differences(rows, 2)
    lines = []
    for fins in sorted({key[0] for key in nominal}):
        for wire, differences in ((1, nominal), (2, doubled)):
            picked = {key: value for key, value in differences.items() if key[0] == fins}
            worst = max(picked, key=picked.get)
            lines.append((fins, wire, picked[worst], worst[1], worst[2]))
    return lines


# ---------------------------------------------------------------------------
# Table and figure
# ---------------------------------------------------------------------------

def summary(rows):
    """One line per corner, wire and size over the four clocks."""
    lines = []
    keys = sorted({(CORNERS.index(row["corner"]) if row["corner"] in CORNERS else 9, row["corner"],
                    row["wire"], row["fins"]) for row in rows})
    for _, corner, wire, fins in keys:
        picked = [row for row in rows if (row["corner"], row["wire"], row["fins"]) == (corner, wire, fins)]
        regen = {row["clock_ghz"]: row for row in picked if row["mode"] == "regen"}
        plain = {row["clock_ghz"]: row for row in picked if row["mode"] == "plain"}
        differences = {clock: gain(regen[clock]) - gain(plain[clock])
                       if math.isfinite(gain(regen[clock]) + gain(plain[clock])) else math.inf
                       for clock in regen}
        worst = max(differences, key=differences.get)
        top = max(spine.CLOCK_GHZ)
        lines.append({
            "corner": corner, "wire": wire, "fins": fins,
            "ja_regen": max(gain(row) for row in regen.values()),
            "ja_plain": max(gain(row) for row in plain.values()),
            "stuck_regen": sum(row["far_end"] == "stuck" for row in regen.values()),
            "stuck_plain": sum(row["far_end"] == "stuck" for row in plain.values()),
            "worst_difference": differences[worst], "worst_ghz": worst,
            "rise_regen": regen[top]["rise_ps"], "rise_plain": plain[top]["rise_ps"],
            "fall_regen": regen[top]["fall_ps"], "fall_plain": plain[top]["fall_ps"],
            "swing_regen": regen[top]["swing_mv"], "swing_plain": plain[top]["swing_mv"],
            "power_regen": regen[top]["power_mw"], "power_plain": plain[top]["power_mw"],
            "cpu_s": sum(row["cpu_s"] for row in picked)})
    return lines


def cell(value, form, stuck=0):
    """Table cell, with runs whose far end stuck counted in place of a value."""
    if stuck:
        return "stuck %d" % stuck
    if math.isinf(value):
        return "stuck"
    if math.isnan(value):
        return "-"
    return form % value


def print_table(lines):
    head = ("corner", "wire", "fins", "JA on", "JA off", "on-off", "at GHz", "rise on", "rise off",
            "fall on", "fall off", "swing on", "swing off", "mW on", "mW off", "CPU s")
    form = "%-15s %4s %4s %8s %8s %8s %6s %8s %8s %8s %8s %9s %9s %6s %6s %7s"
    print(form % head)
    for line in lines:
        print(form % (line["corner"], "%g" % line["wire"], line["fins"],
                      cell(line["ja_regen"], "%.4f", line["stuck_regen"]),
                      cell(line["ja_plain"], "%.4f", line["stuck_plain"]),
                      cell(line["worst_difference"], "%+.4f"), "%.1f" % line["worst_ghz"],
                      cell(line["rise_regen"], "%.2f"), cell(line["rise_plain"], "%.2f"),
                      cell(line["fall_regen"], "%.2f"), cell(line["fall_plain"], "%.2f"),
                      cell(line["swing_regen"], "%.1f"), cell(line["swing_plain"], "%.1f"),
                      "%.3f" % line["power_regen"], "%.3f" % line["power_plain"], "%.1f" % line["cpu_s"]))


def draw(path, lines, chosen):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = [corner for corner in CORNERS if any(line["corner"] == corner for line in lines)]
    figure, axes = plt.subplots(1, len(corners), figsize=(8.4, 2.9), dpi=90, sharey=True)
    axes = [axes] if len(corners) == 1 else list(axes)
    styles = {1: ("tab:blue", "nominal loads"), 2: ("tab:red", "doubled loads")}
    for axis, corner in zip(axes, corners):
        for wire, (colour, label) in styles.items():
            picked = sorted((line for line in lines if line["corner"] == corner and line["wire"] == wire),
                            key=lambda line: line["fins"])
            if not picked:
                continue
            fins = [line["fins"] for line in picked]
            for key, style, mode in (("ja_regen", "-o", "on"), ("ja_plain", "--s", "off")):
                gains = [min(line[key], OFF_SCALE_Y) if math.isfinite(line[key]) else math.nan
                         for line in picked]
                axis.plot(fins, gains, style, ms=3, lw=1.0, color=colour, label="%s, pair %s" % (label, mode))
                high = [size for size, gain in zip(fins, gains) if gain == OFF_SCALE_Y]
                axis.plot(high, [OFF_SCALE_Y] * len(high), "^", ms=5, color=colour)
                stuck = [size for size, line in zip(fins, picked) if not math.isfinite(line[key])]
                axis.plot(stuck, [STUCK_Y] * len(stuck), "x", ms=5, color=colour)
        axis.axvline(chosen, color="0.5", lw=0.8, ls=":")
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("pair inverter fins per side", fontsize=7)
        axis.set_xticks(pairsweep.PAIR_FINS)
        axis.tick_params(labelsize=6)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("JA, peak over 5.0 to 6.5 GHz", fontsize=7)
    axes[0].set_ylim(0.98, STUCK_Y + 0.03)
    axes[-1].text(0.98, 0.90, "x: far end stuck\n^: off scale", transform=axes[-1].transAxes,
                  ha="right", va="top", fontsize=6)
    axes[0].legend(fontsize=5.5, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Far-end pair sweep table and figure")
    parser.add_argument("--root", required=True, help="folder holding CORNER_wireW sweep runs")
    parser.add_argument("--figure", default=str(ROOT / FIGURE))
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    args = parser.parse_args(argv)

    rows = []
    try:
        for corner in args.corners:
            for wire in WIRES:
                rows += read_sweep(sweep_path(args.root, corner, wire), corner, wire)
        fins, met, worst_nominal, worst_doubled = choose(rows)
    except InputError as error:
        print("pair_sweep: %s" % error, file=sys.stderr)
        return 1

    lines = summary(rows)
    print_table(lines)
    versions = sorted({row["cells"] for row in rows})
    if len(versions) > 1:
        print("warning: the runs used %d versions of the other spine blocks: %s"
              % (len(versions), " ".join(versions)))
    else:
        print("every run used the spine blocks %s" % versions[0])
    print("chosen pair %d fins, header and footer %d: %s, worst on-off %+.4f nominal, %+.4f doubled"
          % (fins, pairsweep.HEADER_RATIO * fins,
             "on at or below off at every nominal corner and clock" if met
             else "NO usable size keeps on at or below off at every nominal corner and clock",
             worst_nominal, worst_doubled))
    for size, wire, worst, corner, clock in size_lines(rows):
        print("pair %2d fins, wire %d: worst on-off %s at %s, %.1f GHz"
              % (size, wire, cell(worst, "%+.4f"), corner, clock))
    print("runs %d, CPU s %.0f" % (len(rows), sum(row["cpu_s"] for row in rows)))
    draw(args.figure, lines, fins)
    return 0


if __name__ == "__main__":
    sys.exit(main())
