#!/usr/bin/env python3
# ===========================================================================
# band_table.py   writes rtl/band_table.sv from the dco band tables
# ===========================================================================
import argparse
import csv
import hashlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CORNERS         = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
DEFAULT_INPUT   = "build/signoff/mamspineclock.sim.dco/spec/dco/{corner}/band_table.csv"
OUTPUT          = ROOT / "rtl" / "band_table.sv"
BANDS           = 64
REF_PS          = 4000.0
SETTINGS        = range(4, 16)
WINDOW_CYCLES   = 128
COUNT_FRACTION  = 4

# Edge step a reference cycle that the bank setting aims at, one per corner
TARGET_EDGE_PS  = {"tt_0p70v_25c":   0.37,
                   "ss_0p665v_125c": 0.47,
                   "ff_0p735v_m40c": 0.29}

# Band moves of the sequencer (rtl/sequencer.sv parameters): triggered at
# MOVE_MARGIN codes from a rail, re-armed MOVE_HYSTERESIS codes inside.
FINE_CODES      = 1024
MID_CODE        = 512
MOVE_MARGIN     = 128
MOVE_HYSTERESIS = 64
MOVE_HIGH       = FINE_CODES - MOVE_MARGIN
MOVE_LOW        = MOVE_MARGIN - 1
COLUMNS         = ("band", "f_mid_hz", "fine_lsb_hz", "band_step_hz", "unit_hz",
                   "unit_edge_ps", "in_use")

# unit_edge_ps is written beside unit_hz and f_mid_hz; a row whose three
# disagree by more than this is taken as garbled.
EDGE_TOLERANCE  = 0.01


class TableError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TableError("%s is not a number: %r" % (what, text)) from None
    if value != value or value in (float("inf"), float("-inf")):
        raise TableError("%s is not finite: %r" % (what, text))
    return value


def read_table(path):
    """Rows of one corner's band_table.csv, checked, as a list by band."""
    path = Path(path)
    if not path.is_file():
        raise TableError("missing band table: %s" % path)
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = [name.strip() for name in next(reader, [])]
        if tuple(header) != COLUMNS:
            raise TableError("%s: header %s, expected %s" % (path, ",".join(header), ",".join(COLUMNS)))
        rows = {}
        for line, fields in enumerate(reader, start=2):
            if not fields or all(not field.strip() for field in fields):
                continue
            if len(fields) != len(COLUMNS):
                raise TableError("%s:%d: %d fields, expected %d"
                                 % (path, line, len(fields), len(COLUMNS)))
            where = "%s:%d" % (path, line)
            band = int(number(fields[0], where + " band"))
            if band != number(fields[0], where) or not 0 <= band < BANDS:
                raise TableError("%s: no such band %s" % (where, fields[0]))
            if band in rows:
                raise TableError("%s: band %d repeated" % (where, band))
            step = fields[3].strip()
            row = dict(
                band=band,
                f_mid_hz=number(fields[1], where + " f_mid_hz"),
                fine_lsb_hz=number(fields[2], where + " fine_lsb_hz"),
                band_step_hz=None if step == "" else number(step, where + " band_step_hz"),
                unit_hz=number(fields[4], where + " unit_hz"),
                unit_edge_ps=number(fields[5], where + " unit_edge_ps"),
                in_use=int(number(fields[6], where + " in_use")),
            )
            check_row(row, where)
            rows[band] = row
    missing = sorted(set(range(BANDS)) - set(rows))
    if missing:
        raise TableError("%s: bands missing: %s" % (path, " ".join(map(str, missing))))
    table = [rows[band] for band in range(BANDS)]
    for low, high in zip(table, table[1:]):
        if high["f_mid_hz"] <= low["f_mid_hz"]:
            raise TableError("%s: band %d is not faster than band %d" % (path, high["band"], low["band"]))
    return table


def check_row(row, where):
    for name in ("f_mid_hz", "fine_lsb_hz", "unit_hz", "unit_edge_ps"):
        if row[name] <= 0:
            raise TableError("%s: %s must be positive, got %g" % (where, name, row[name]))
    if row["in_use"] not in (0, 1):
        raise TableError("%s: in_use must be 0 or 1" % where)
    if row["band_step_hz"] is None:
        if row["band"] != BANDS - 1:
            raise TableError("%s: band_step_hz empty below band %d" % (where, BANDS - 1))
    elif row["band_step_hz"] <= 0:
        raise TableError("%s: band_step_hz must be positive, got %g" % (where, row["band_step_hz"]))
    edge = REF_PS * row["unit_hz"] / row["f_mid_hz"]
    if abs(edge / row["unit_edge_ps"] - 1) > EDGE_TOLERANCE:
        raise TableError("%s: unit_edge_ps %g disagrees with unit_hz and f_mid_hz (%g)"
                         % (where, row["unit_edge_ps"], edge))


# ---------------------------------------------------------------------------
# Choice of setting and counts a band
# ---------------------------------------------------------------------------

def counts_a_band(row, below):
    """Counts a band step in a 128-cycle FB window; band 63 takes the step below it."""
    step = row["band_step_hz"] if row["band_step_hz"] is not None else below["band_step_hz"]
    return WINDOW_CYCLES * step / row["f_mid_hz"]


def band_targets(tables, targets=TARGET_EDGE_PS):
    """Edge step target of each band.

    A band in use takes the smallest target of the corners that use it, and
    a band in use at no corner that of the nearest band in use, the lower
    one on a tie.
    """
    own = []
    for band in range(BANDS):
        used = [corner for corner, table in tables.items() if table[band]["in_use"]]
        own.append(min(targets[corner] for corner in used) if used else None)
    in_use = [band for band in range(BANDS) if own[band] is not None]
    if not in_use:
        raise TableError("no band is in use at any corner")
    result = []
    for band in range(BANDS):
        nearest = min(in_use, key=lambda other: (abs(other - band), other))
        result.append(own[band] if own[band] is not None else own[nearest])
    return result


def entries(tables, targets=TARGET_EDGE_PS):
    """One entry a band: setting, counts a band and the corners that set them."""
    result = []
    goals = band_targets(tables, targets)
    for band in range(BANDS):
        rows = {corner: table[band] for corner, table in tables.items()}
        used = [corner for corner, row in rows.items() if row["in_use"]]
        chosen = used or list(rows)
        edges = [rows[corner]["unit_edge_ps"] for corner in chosen]
        target = goals[band]

        def worst(setting):
            return max(abs(setting * edge / target - 1) for edge in edges)

        setting = min(SETTINGS, key=lambda value: (worst(value), value))
        # the setting the target asks for with no bound on the range
        wanted = min(range(1, 64), key=lambda value: (worst(value), value))
        counts = [counts_a_band(rows[corner], tables[corner][band - 1] if band else None)
                  for corner in chosen]
        mean_counts = sum(counts) / len(counts)
        fixed = round(mean_counts * (1 << COUNT_FRACTION))
        if not 1 <= fixed <= 255:
            raise TableError("band %d: %.3f counts a band does not fit the table" % (band, mean_counts))
        result.append(dict(band=band, setting=setting, counts=mean_counts, counts_fixed=fixed,
                           used=used, target=target, wanted=wanted,
                           worst_pct=100 * worst(setting),
                           edges={corner: setting * rows[corner]["unit_edge_ps"] for corner in chosen}))
    up, down, residual = moves(tables)
    for entry in result:
        band = entry["band"]
        entry.update(move_up=up[band], move_down=down[band], move_residual=residual[band])
    return result


# ---------------------------------------------------------------------------
# Band moves
# ---------------------------------------------------------------------------

def period_line(row):
    """Period a + b x code (s) of a band, from its middle frequency and fine LSB."""
    slope = -row["fine_lsb_hz"] / row["f_mid_hz"] ** 2
    return 1 / row["f_mid_hz"] - slope * MID_CODE, slope


def move_steps(low, high):
    """Fine codes moved by an up move from low and a down move from high.

    The up move leaves band low at the upper trigger, the down move leaves
    band high at the lower trigger, and each lands on the same period.
    """
    a_low, b_low = period_line(low)
    a_high, b_high = period_line(high)
    up = MOVE_HIGH - (a_low + b_low * MOVE_HIGH - a_high) / b_high
    down = (a_high + b_high * MOVE_LOW - a_low) / b_low - MOVE_LOW
    return up, down


MOVE_RESIDUAL   = 4.0


def moves(tables):
    """Move columns of each band: fine codes of a move up and of a move down.

    A move up from band b lands in band b + 1 and takes the up step of the
    corners that use either band (all corners when none does), and a move
    down from band b + 1 takes their down step. Each move's residual, the
    distance of a corner's own step from the column, must stay under
    MOVE_RESIDUAL codes, which the tracking gear's cell and integrator take
    up inside the lock run, and a move must land MOVE_HYSTERESIS clear of
    the other trigger, at every band in use and corner.
    """
    up = [0] * BANDS
    down = [0] * BANDS
    worst = [0.0] * BANDS
    for band in range(BANDS - 1):
        low = {corner: table[band] for corner, table in tables.items()}
        high = {corner: table[band + 1] for corner, table in tables.items()}
        used = [corner for corner in tables if low[corner]["in_use"] or high[corner]["in_use"]]
        chosen = used or list(tables)
        steps = {corner: move_steps(low[corner], high[corner]) for corner in chosen}
        up[band] = round(sum(pair[0] for pair in steps.values()) / len(steps))
        down[band + 1] = round(sum(pair[1] for pair in steps.values()) / len(steps))
        for column, value in ((up[band], "up"), (down[band + 1], "down")):
            if not 1 <= column < FINE_CODES:
                raise TableError("band %d: a move %s of %d fine codes does not fit the table"
                                 % (band, value, column))
        residual = max(max(abs(pair[0] - up[band]), abs(pair[1] - down[band + 1]))
                       for pair in steps.values())
        worst[band] = max(worst[band], residual)
        worst[band + 1] = max(worst[band + 1], residual)
        if not used:
            continue
        for column in (up[band], down[band + 1]):
            clearance = FINE_CODES - 2 * MOVE_MARGIN - column
            if clearance < MOVE_HYSTERESIS:
                raise TableError("band %d: a move of %d codes lands %d codes from the other "
                                 "trigger, under the hysteresis of %d"
                                 % (band, column, clearance, MOVE_HYSTERESIS))
        if residual >= MOVE_RESIDUAL:
            raise TableError("bands %d and %d: a move leaves %.2f fine codes, not under %.1f"
                             % (band, band + 1, residual, MOVE_RESIDUAL))
    return up, down, worst


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def describe(path):
    path = Path(path).resolve()
    digest = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
    try:
        shown = path.relative_to(ROOT)
    except ValueError:
        shown = path
    return "%s (sha256 %s)" % (shown, digest)


def verilog(table, sources, targets=TARGET_EDGE_PS):
    lines = [
        "// " + "=" * 75,
        "// band_table.sv   generated by tools/band_table.py, do not edit",
        "// " + "=" * 75,
        "// Bank setting, counts a band and band-move steps of each band, from",
        "// these band tables:",
    ]
    lines += ["//   %-16s %s" % (corner, describe(path)) for corner, path in sources.items()]
    lines += [
        "// Edge steps aimed at a reference cycle (ps): "
        + ", ".join("%s %.3f" % (corner[:2], targets[corner]) for corner in CORNERS) + ".",
        "// Each line ends with the counts a band, the band's edge-step target,",
        "// the setting's worst edge-step error over the corners that use the",
        "// band, those corners, and the worst residual of a band move into or",
        "// out of the band (fine codes).",
    ]
    lines += [
        "`timescale 1ps/1fs",
        "",
        "module band_table (",
        "    input  logic [5:0] band,",
        "    output logic [3:0] setting,",
        "    output logic [7:0] counts_a_band,",
        "    output logic [9:0] move_up,",
        "    output logic [9:0] move_down",
        ");",
        "",
        "    // Counts a band carry %d fraction bits. A move up from the band lowers" % COUNT_FRACTION,
        "    // the fine code by move_up, a move down raises it by move_down.",
        "    always_comb begin",
        "        case (band)",
    ]
    for entry in table:
        corners = ",".join(corner[:2] for corner in entry["used"]) or "none"
        cases = ("6'd%d:" % entry["band"], "4'd%d;" % entry["setting"], "8'd%d;" % entry["counts_fixed"],
                 "10'd%d;" % entry["move_up"], "10'd%d;" % entry["move_down"])
        notes = (entry["counts"], entry["target"], entry["worst_pct"], corners,
                 entry["move_residual"])
        lines.append("            %-6s begin setting = %-6s counts_a_band = %-7s move_up = %-8s "
                     "move_down = %-8s end" % cases
                     + "  // %5.2f counts, target %.3f ps, %4.1f %%, %s, %.2f" % notes)
    lines += [
        "            default: begin setting = 4'd8; counts_a_band = 8'd64; move_up = 10'd0; "
        "move_down = 10'd0; end",
        "        endcase",
        "    end",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def summary(table, targets=TARGET_EDGE_PS):
    lines = []
    in_use = [entry for entry in table if entry["used"]]
    for corner in CORNERS:
        edges = [entry["edges"][corner] for entry in in_use if corner in entry["used"]]
        if edges:
            lines.append("%-16s target %.3f ps  bands %2d  edge step %.3f to %.3f ps"
                         % (corner, targets[corner], len(edges), min(edges), max(edges)))
    runs = []
    for entry in table:
        if runs and runs[-1][2] == entry["target"]:
            runs[-1][1] = entry["band"]
        else:
            runs.append([entry["band"], entry["band"], entry["target"]])
    spans = ["%s %.3f ps" % (first if first == last else "%d-%d" % (first, last), target)
             for first, last, target in runs]
    lines.append("band targets     " + ", ".join(spans))
    for entry in table:
        if entry["wanted"] != entry["setting"]:
            lines.append("band %d: target %.3f ps asks for setting %d, outside %d to %d"
                         % (entry["band"], entry["target"], entry["wanted"], SETTINGS[0],
                            SETTINGS[-1]))
    worst = max(in_use, key=lambda entry: entry["worst_pct"]) if in_use else None
    if worst:
        lines.append("worst deviation %.1f %% at band %d, setting %d"
                     % (worst["worst_pct"], worst["band"], worst["setting"]))
        moved = max(in_use, key=lambda entry: entry["move_residual"])
        lines.append("worst band-move residual %.2f fine codes at band %d"
                     % (moved["move_residual"], moved["band"]))
    return "\n".join(lines)


def parse_sources(items):
    if not items:
        return {corner: ROOT / DEFAULT_INPUT.format(corner=corner) for corner in CORNERS}
    sources = {}
    for item in items:
        corner, separator, path = item.partition("=")
        if not separator or corner not in CORNERS:
            raise TableError("expected CORNER=PATH with CORNER one of %s, got %r"
                             % (", ".join(CORNERS), item))
        sources[corner] = Path(path)
    missing = [corner for corner in CORNERS if corner not in sources]
    if missing:
        raise TableError("no band table for %s" % ", ".join(missing))
    return sources


def parse_targets(items):
    targets = dict(TARGET_EDGE_PS)
    for item in items or []:
        corner, separator, value = item.partition("=")
        if not separator or corner not in CORNERS:
            raise TableError("expected CORNER=PS with CORNER one of %s, got %r"
                             % (", ".join(CORNERS), item))
        targets[corner] = number(value, "target of %s" % corner)
        if targets[corner] <= 0:
            raise TableError("target of %s must be positive, got %s" % (corner, value))
    return targets


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write rtl/band_table.sv from the dco band tables.")
    parser.add_argument("sources", nargs="*", metavar="CORNER=PATH",
                        help="band_table.csv of each corner (default: the dco bench's run folders)")
    parser.add_argument("--target", action="append", metavar="CORNER=PS",
                        help="edge step target of a corner, ps (default: %s)"
                        % ", ".join("%s=%g" % item for item in TARGET_EDGE_PS.items()))
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        targets = parse_targets(args.target)
        sources = parse_sources(args.sources)
        tables = {corner: read_table(path) for corner, path in sources.items()}
        table = entries(tables, targets)
    except TableError as error:
        print("band_table: %s" % error, file=sys.stderr)
        return 1
    args.output.write_text(verilog(table, sources, targets))
    print(summary(table, targets))
    return 0


if __name__ == "__main__":
    sys.exit(main())
