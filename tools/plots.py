#!/usr/bin/env python3
# ===========================================================================
# plots.py   tuning-curve and lock-transient figures
# ===========================================================================
import argparse
import csv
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


def lock(run, out, label):
    runs = [("loop_settle.csv", "settling run, fitted model DCO and divider, ring noise on"),
            ("loop_hold.csv", "hold run started at balance, all transistors")]
    figure, axes = plt.subplots(2, 1, figsize=(6, 5.2), dpi=110)
    for axis, (name, title) in zip(axes, runs):
        rows = read_rows(Path(run) / name)
        cycle = [int(row["cycle"]) for row in rows]
        error = [float(row["phase_error_ps"]) for row in rows]
        code = [float(row["fine"]) + float(row["prop"]) / 10 for row in rows]
        axis.plot(cycle, error, ".-", lw=0.8, ms=3, label="fb - ref (ps)")
        axis.axhline(0, color="0.5", lw=0.5)
        asserted = lock_cycle(rows)
        if asserted is not None:
            axis.axvline(asserted, color="tab:green", lw=1.0, ls="--",
                         label="lock asserted, cycle %d" % asserted)
            axis.legend(fontsize=7, loc="upper right")
        axis.set_ylabel("fb - ref (ps)")
        axis.set_title("%s, N = 26, %s" % (title, label), fontsize=8)
        axis.grid(alpha=0.3)
        twin = axis.twinx()
        twin.step(cycle, code, where="post", lw=0.6, color="tab:orange")
        twin.set_ylabel("fine + bank / 10", fontsize=8, color="tab:orange")
    axes[-1].set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(Path(out) / "lock_transient.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dco", help="run folder of the dco bench")
    parser.add_argument("--loop", help="run folder of the loop bench")
    parser.add_argument("--label", default="tt_0p70v_25c")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    if args.dco:
        tuning(args.dco, args.out, args.label)
    if args.loop:
        lock(args.loop, args.out, args.label)


if __name__ == "__main__":
    main()
