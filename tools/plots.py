#!/usr/bin/env python3
# ===========================================================================
# plots.py   tuning-curve, lock-transient and phase-noise figures
# ===========================================================================
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        sys.exit("plots: missing %s" % path)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit("plots: no rows in %s" % path)
    return rows


# ---------------------------------------------------------------------------
# Tuning curves
# ---------------------------------------------------------------------------

def tuning(run, out, label):
    rows = [row for row in read_rows(Path(run) / "dco_tuning.csv") if int(row["prop"]) == 0]
    curves = {}
    for row in rows:
        curves.setdefault(int(row["band"]), []).append((int(row["fine"]), float(row["f_hz"]) / 1e9))
    figure, axis = plt.subplots(figsize=(6, 4), dpi=110)
    for band, points in sorted(curves.items()):
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], lw=0.8,
                  color=plt.cm.viridis(band / 63))
    axis.axhspan(5.0, 6.5, color="0.85", zorder=0)
    axis.set_xlabel("fine code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("DCO tuning, 64 bands, transistors, %s" % label, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(out) / "dco_tuning.png")


# ---------------------------------------------------------------------------
# Lock transient
# ---------------------------------------------------------------------------

def lock_cycle(rows):
    """First cycle of the last stretch in which the logic held lock, or None."""
    flags = [int(row["lock"]) for row in rows]
    if not flags[-1]:
        return None
    first = len(flags) - 1
    while first > 0 and flags[first - 1]:
        first -= 1
    return int(rows[first]["cycle"])


def spine_figures(run):
    path = Path(run) / "loop_hold_spine.csv"
    return {row["name"]: float(row["value"]) for row in read_rows(path)}


def lock(run, out, label):
    """Hold run with the spine switching above, the model's settling run below."""
    runs = [("loop_hold_step.csv", "hold_step",
             "transistor run, lock preset, spine switching, reference phase step"),
            ("loop_settle.csv", "settle",
             "settling run, transistor detector, fitted DCO and divider, ring noise on")]
    spine = spine_figures(run)
    figure, axes = plt.subplots(2, 1, figsize=(6, 5.6), dpi=110)
    for axis, (name, folder, title) in zip(axes, runs):
        rows = read_rows(Path(run) / name)
        cycle = [int(row["cycle"]) for row in rows]
        error = [float(row["phase_error_ps"]) for row in rows]
        locked = [int(row["lock"]) for row in rows]
        axis.plot(cycle, error, ".-", lw=0.8, ms=3, label="fb - ref (ps)")
        axis.axhline(0, color="0.5", lw=0.5)
        low, high = axis.get_ylim()
        axis.fill_between(cycle, low, high, where=[bool(value) for value in locked], step="mid",
                          color="tab:green", alpha=0.12, lw=0, label="lock asserted")
        axis.set_ylim(low, high)
        if folder == "hold_step":
            opened = int(spine["gate_open_cycle"])
            axis.axvline(opened, color="tab:red", lw=1.0, ls="--",
                         label="gate opens, cycle %d" % opened)
        else:
            asserted = lock_cycle(rows)
            if asserted is not None:
                axis.axvline(asserted, color="tab:green", lw=1.0, ls="--",
                             label="lock asserted, cycle %d" % asserted)
        axis.legend(fontsize=7, loc="upper right")
        axis.set_ylabel("fb - ref (ps)")
        axis.set_title("%s, N = 26\nloop bench, %s, run folder %s" % (title, label, Path(run) / folder),
                       fontsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(Path(out) / "lock_transient.png")


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------

def read_noise(path):
    """Offsets and dBc/Hz columns of a model bench's phase_noise.csv."""
    path = Path(path)
    if not path.is_file():
        sys.exit("plots: missing %s" % path)
    lines = path.read_text().splitlines()
    rows = read_rows_text([line for line in lines if not line.startswith("#")], path)
    offsets = [float(row["offset_hz"]) for row in rows]
    columns = {}
    for name in rows[0]:
        if name == "offset_hz":
            continue
        points = [(f, float(row[name])) for f, row in zip(offsets, rows) if row[name]]
        if points:
            columns[name] = points
    if not columns:
        sys.exit("plots: no phase-noise columns in %s" % path)
    return columns


def read_rows_text(lines, path):
    rows = list(csv.DictReader(lines))
    if not rows:
        sys.exit("plots: no rows in %s" % path)
    return rows


def phase_noise(run, out, label):
    """Free-running and closed-loop phase noise by source, an estimate."""
    columns = read_noise(Path(run) / "phase_noise.csv")
    figure, axes = plt.subplots(2, 1, figsize=(6, 6.4), dpi=110, sharex=True)
    for axis, kind in zip(axes, ("free", "closed")):
        names = sorted(name for name in columns if name.startswith(kind + " "))
        total = {}
        for index, name in enumerate(names):
            points = columns[name]
            for f, value in points:
                total[f] = total.get(f, 0.0) + 10 ** (value / 10)
            axis.semilogx([p[0] for p in points], [p[1] for p in points], lw=0.9,
                          color=plt.cm.tab20(index % 20), label=name[len(kind) + 1:])
        offsets = sorted(total)
        axis.semilogx(offsets, [10 * math.log10(total[f]) for f in offsets], "k", lw=1.6,
                      label="sum")
        axis.axvspan(1e6, 100e6, color="0.9", zorder=0)
        axis.set_ylabel("L(f) (dBc/Hz)")
        axis.set_ylim(-190, -40)
        axis.grid(alpha=0.3, which="both")
        axis.set_title("%s loop, estimate from ISF and .noise" % ("free-running" if kind == "free"
                                                                  else "closed"), fontsize=8)
        axis.legend(fontsize=6, ncol=2, loc="lower left")
    axes[-1].set_xlabel("offset from 6.0 GHz (Hz)")
    figure.suptitle("Phase noise by source at 6.0 GHz, N = 24 (estimate)\nmodel bench, %s, run folder %s"
                    % (label, run), fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(out) / "phase_noise.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dco", help="run folder of the dco bench")
    parser.add_argument("--loop", help="run folder of the loop bench")
    parser.add_argument("--noise", help="run folder of the model bench, for phase noise")
    parser.add_argument("--label", default="tt_0p70v_25c")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    if args.dco:
        tuning(args.dco, args.out, args.label)
    if args.loop:
        lock(args.loop, args.out, args.label)
    if args.noise:
        phase_noise(args.noise, args.out, args.label)
    for name, given, source in (("dco_tuning.png", args.dco, "a dco bench run (--dco)"),
                                ("lock_transient.png", args.loop, "a loop bench run (--loop)"),
                                ("phase_noise.png", args.noise,
                                 "a model bench run at ss_0p665v_125c (--noise)")):
        if not given:
            print("%s not drawn: it needs %s" % (name, source))


if __name__ == "__main__":
    main()
