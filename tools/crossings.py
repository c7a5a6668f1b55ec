#!/usr/bin/env python3
# ===========================================================================
# crossings.py   table of the crossing runs against their limits
# ===========================================================================
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mamspineclock.limits.toml"
BENCHES = ("model", "spine")

# block, bench, printed name, limit row's figure, unit
FIGURES = [
    ("dco, bias", "model", "f_low_ghz",            "dco.f_low_ghz",         "GHz"),
    ("dco, bias", "model", "f_high_ghz",           "dco.f_high_ghz",        "GHz"),
    ("dco, bias", "model", "overlap_min_pct",      "dco.overlap_min_pct",   "%"),
    ("dco, bias", "model", "bands_in_use",         None,                    ""),
    ("dco, bias", "model", "bank_unit_ratio",      None,                    "LSB"),
    ("tspc23",    "model", "divider_ps",           None,                    "ps"),
    ("tspc23",    "model", "divider_start_cycles", None,                    ""),
    ("bbpd",      "model", "balance_ps",           None,                    "ps"),
    ("bbpd",      "model", "detector_history_ps",  None,                    "ps"),
    ("bbpd",      "model", "decision_ps",          None,                    "ps"),
    ("bbpd",      "model", "window_ps",            None,                    "ps"),
    ("refbuf",    "model", "refbuf_delay_ps_20ps", None,                    "ps"),
    ("refbuf",    "model", "refbuf_duty_pct_20ps", None,                    "%"),
    ("spine",     "spine", "ja_peak_regen",        "spine.ja_peak_regen",   "ps/ps"),
    ("spine",     "spine", "ja_peak_plain",        "spine.ja_peak_plain",   "ps/ps"),
    ("spine",     "spine", "duty_min_pct",         "spine.duty_min_pct",    "%"),
    ("spine",     "spine", "duty_max_pct",         "spine.duty_max_pct",    "%"),
    ("spine",     "spine", "duty_line_min_pct",    None,                    "%"),
    ("spine",     "spine", "duty_line_max_pct",    None,                    "%"),
    ("spine",     "spine", "spine_power_mw",       None,                    "mW"),
]

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
FAILED_LINE = re.compile(r"^\w+ bench failed: (.*)$")
NAME = re.compile(r"^(tt|ss|ff)_(\d+p\d+)v_(m?\d+)c_rc(\d+p\d+)$")
HEADER_ITEMS = {
    "process": re.compile(r"^\.include\s+\S*7nm_(\w+)\.pm\s*$", re.MULTILINE),
    "temp":    re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE),
    "vdd":     re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE),
    "rscale":  re.compile(r"^\.param\s+rscale\s*=\s*(\S+)\s*$", re.MULTILINE),
    "cscale":  re.compile(r"^\.param\s+cscale\s*=\s*(\S+)\s*$", re.MULTILINE),
}


class InputError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def read_limits(path=LIMITS):
    """Binding and stretch bounds of each figure, from the locked rows.

    Rows held to named corners only are left out, because a crossing is
    none of them.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError("%s: no such file" % path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise InputError("%s: %s" % (path, error)) from None
    limits = {}
    for row in rows:
        if "figure" not in row or "corners" in row:
            continue
        kind = "stretch" if row.get("stretch") else "binding"
        entry = limits.setdefault(row["figure"], {"binding": {}, "stretch": {}})
        for side in ("min", "max"):
            if side in row:
                bound = row[side]
                if isinstance(bound, bool) or not isinstance(bound, (int, float)):
                    raise InputError("%s: row %s has %s = %r"
                                     % (path, row.get("name"), side, bound))
                entry[kind][side] = float(row[side])

    # a limited figure without its row would print as unlimited
    absent = sorted({item[3] for item in FIGURES if item[3]} - set(limits))
    if absent:
        raise InputError("%s: no row for %s" % (path, ", ".join(absent)))
    return limits


def meets(value, bounds):
    return bounds.get("min", -math.inf) <= value <= bounds.get("max", math.inf)


def margin(value, entry):
    """Distance inside the nearer bound, negative outside it.

    The binding bounds are used where the row has them, else the stretch ones.
    """
    bounds = entry["binding"] or entry["stretch"]
    return min(value - bounds.get("min", -math.inf), bounds.get("max", math.inf) - value)


def limit_text(entry):
    parts = []
    for kind in ("binding", "stretch"):
        bounds = entry[kind] if entry else {}
        words = []
        if "min" in bounds:
            words.append("min %g" % bounds["min"])
        if "max" in bounds:
            words.append("max %g" % bounds["max"])
        if words:
            parts.append(" ".join(words) + (" (stretch)" if kind == "stretch" else ""))
    return ", ".join(parts)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_folder(folder, bench):
    """The one run folder that signoff sim left for the bench."""
    base = Path(folder) / "spec" / bench
    runs = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if not runs:
        raise InputError("%s: no run of bench %s" % (folder, bench))
    if len(runs) > 1:
        raise InputError("%s: %d runs of bench %s, expected one" % (folder, len(runs), bench))
    return runs[0]


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise InputError("%s: no such file" % path)
    text = path.read_text()
    found = {}
    for key, pattern in HEADER_ITEMS.items():
        match = pattern.search(text)
        if not match:
            raise InputError("%s: no %s line" % (path, key))
        if key == "process":
            found[key] = match.group(1).lower()
            continue
        try:
            found[key] = float(match.group(1))
        except ValueError:
            raise InputError("%s: %s '%s' is not a number" % (path, key, match.group(1))) from None
    return found


def name_conditions(name):
    """Conditions that a crossing's name states, for example ss_0p665v_m40c_rc1p2."""
    match = NAME.match(name)
    if not match:
        raise InputError("%s: not a crossing name of the form ss_0p665v_m40c_rc1p2" % name)
    process, volts, temp, scale = match.groups()
    scale = float(scale.replace("p", "."))
    return {"process": process, "vdd": float(volts.replace("p", ".")),
            "temp": float(temp.replace("m", "-")), "rscale": scale, "cscale": scale}


def read_log(path):
    """Figures of a bench log and the failure message, if it failed.

    A figure line whose value is not a finite number, or a figure printed
    twice with different values, is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError("%s: no such file" % path)
    figures, failure = {}, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        failed = FAILED_LINE.match(line)
        if failed:
            failure = failed.group(1)
            continue
        if line.startswith("#"):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise InputError("%s line %d: '%s' is not a number" % (path, number, text)) from None
        if not math.isfinite(value):
            raise InputError("%s line %d: %s is not finite" % (path, number, name))
        if name in figures and figures[name] != value:
            raise InputError("%s line %d: %s printed twice" % (path, number, name))
        figures[name] = value
    if failure is None and "cpu_seconds" not in figures:
        failure = "the log ends before the bench's last figure"
    return figures, failure


def read_crossing(root, name):
    """Conditions, figures and failures of one crossing's bench runs."""
    stated = name_conditions(name)
    crossing = {"name": name, "figures": {}, "failures": {}, "cpu": {}, "conditions": stated}
    for bench in BENCHES:
        run = run_folder(Path(root) / name / bench, bench)
        conditions = read_header(run / "header.spice")
        if conditions != stated:
            raise InputError("%s: bench %s ran at %s, not at the crossing's %s"
                             % (name, bench, condition_text(conditions), condition_text(stated)))
        figures, failure = read_log(run / "command.log")
        if failure is not None:
            crossing["failures"][bench] = failure
            continue
        wanted = [item[2] for item in FIGURES if item[1] == bench]
        missing = [figure for figure in wanted if figure not in figures]
        if missing:
            raise InputError("%s: bench %s printed no %s" % (run, bench, ", ".join(missing)))
        crossing["figures"][bench] = figures
        crossing["cpu"][bench] = figures["cpu_seconds"] / 60
    return crossing


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def worst(crossings, bench, name, entry):
    """Crossing and value with the least margin to the limit.

    Ties go to the first name in sorted order, so the pick does not depend
    on the order of the crossings on the command line.
    """
    measured = [(margin(crossing["figures"][bench][name], entry), crossing["name"],
                 crossing["figures"][bench][name])
                for crossing in crossings if bench not in crossing["failures"]]
    if not measured:
        return None
    _, label, value = min(measured)
    return label, value


def cells(crossings, limits):
    """Rows of text cells and the count of binding misses."""
    rows, misses = [], 0
    for block, bench, name, figure, unit in FIGURES:
        entry = limits.get(figure) if figure else None
        row = [block, name, unit, limit_text(entry)]
        for crossing in crossings:
            if bench in crossing["failures"]:
                row.append("FAILED")
                continue
            value = crossing["figures"][bench][name]
            text = "%.4g" % value
            if entry and not meets(value, entry["binding"]):
                text += " MISSED"
                misses += 1
            elif entry and not meets(value, entry["stretch"]):
                text += " (stretch missed)"
            row.append(text)
        pick = worst(crossings, bench, name, entry) if entry else None
        if pick:
            failed = sum(bench in crossing["failures"] for crossing in crossings)
            note = " (%d failed)" % failed if failed else ""
            row.append("%.4g at %s%s" % (pick[1], pick[0], note))
        else:
            row.append("")
        rows.append(row)
    return rows, misses


def condition_text(conditions):
    return "%s %.3g V %g C RC %g/%g" % (conditions["process"], conditions["vdd"], conditions["temp"],
                                        conditions["rscale"], conditions["cscale"])


def layout(header, rows):
    widths = [max(len(row[k]) for row in [header] + rows) for k in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def render(crossings, limits):
    rows, misses = cells(crossings, limits)
    header = (["block", "figure", "unit", "limit"] + [crossing["name"] for crossing in crossings]
              + ["worst"])
    rows.insert(0, ["", "conditions", "", ""]
                + [condition_text(crossing["conditions"]) for crossing in crossings] + [""])
    rows.append(["", "cpu minutes", "", " + ".join(BENCHES)]
                + [" + ".join("%.1f" % crossing["cpu"][bench] if bench in crossing["cpu"] else "-"
                              for bench in BENCHES) for crossing in crossings] + [""])
    lines = [layout(header, rows), ""]
    for crossing in crossings:
        for bench, reason in crossing["failures"].items():
            lines.append("%s: bench %s failed: %s" % (crossing["name"], bench, reason))
    failed = sum(len(crossing["failures"]) for crossing in crossings)
    lines.append("%d crossings, %d bench runs failed, %d figures missed their limit"
                 % (len(crossings), failed, misses))
    return "\n".join(lines), failed, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the crossing runs")
    parser.add_argument("crossings", nargs="+", help="folders under the root, one a crossing")
    parser.add_argument("--root", default="build/crossings")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", help="also write the table to this file")
    args = parser.parse_args(argv)
    try:
        repeated = sorted({name for name in args.crossings if args.crossings.count(name) > 1})
        if repeated:
            raise InputError("crossing %s named twice" % ", ".join(repeated))
        limits = read_limits(args.limits)
        crossings = [read_crossing(args.root, name) for name in args.crossings]
    except InputError as error:
        print("crossings: %s" % error, file=sys.stderr)
        return 2
    text, failed, _ = render(crossings, limits)
    print(text)
    if args.out:
        Path(args.out).write_text(text + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
