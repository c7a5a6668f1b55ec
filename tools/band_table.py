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
TARGET_EDGE_PS  = 0.45
SETTINGS        = range(4, 16)
WINDOW_CYCLES   = 128
COUNT_FRACTION  = 4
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


def entries(tables, target=TARGET_EDGE_PS):
    """One entry a band: setting, counts a band and the corners that set them."""
    result = []
    for band in range(BANDS):
        rows = {corner: table[band] for corner, table in tables.items()}
        used = [corner for corner, row in rows.items() if row["in_use"]]
        chosen = used or list(rows)
        edges = [rows[corner]["unit_edge_ps"] for corner in chosen]

        def worst(setting):
            return max(abs(setting * edge / target - 1) for edge in edges)

        setting = min(SETTINGS, key=lambda value: (worst(value), value))
        counts = [counts_a_band(rows[corner], tables[corner][band - 1] if band else None)
                  for corner in chosen]
        mean_counts = sum(counts) / len(counts)
        fixed = round(mean_counts * (1 << COUNT_FRACTION))
        if not 1 <= fixed <= 255:
            raise TableError("band %d: %.3f counts a band does not fit the table" % (band, mean_counts))
        result.append(dict(band=band, setting=setting, counts=mean_counts, counts_fixed=fixed,
                           used=used, worst_pct=100 * worst(setting),
                           edges={corner: setting * rows[corner]["unit_edge_ps"] for corner in chosen}))
    return result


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


def verilog(table, sources, target=TARGET_EDGE_PS):
    lines = [
        "// " + "=" * 75,
        "// band_table.sv   generated by tools/band_table.py, do not edit",
        "// " + "=" * 75,
        "// Bank setting and counts a band of each band, for an edge step of",
        "// %.3f ps a reference cycle, from these band tables:" % target,
    ]
    lines += ["//   %-16s %s" % (corner, describe(path)) for corner, path in sources.items()]
    lines += [
        "// Each line ends with the counts a band, the setting's worst edge-step",
        "// error over the corners that use the band, and those corners.",
    ]
    lines += [
        "`timescale 1ps/1fs",
        "",
        "module band_table (",
        "    input  logic [5:0] band,",
        "    output logic [3:0] setting,",
        "    output logic [7:0] counts_a_band",
        ");",
        "",
        "    // Counts a band carry %d fraction bits." % COUNT_FRACTION,
        "    always_comb begin",
        "        case (band)",
    ]
    for entry in table:
        corners = ",".join(corner[:2] for corner in entry["used"]) or "none"
        cases = ("6'd%d:" % entry["band"], "4'd%d;" % entry["setting"], "8'd%d;" % entry["counts_fixed"])
        lines.append("            %-6s begin setting = %-6s counts_a_band = %-7s end" % cases
                     + "  // %5.2f counts, %4.1f %%, %s" % (entry["counts"], entry["worst_pct"], corners))
    lines += [
        "            default: begin setting = 4'd8; counts_a_band = 8'd64; end",
        "        endcase",
        "    end",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def summary(table):
    lines = []
    in_use = [entry for entry in table if entry["used"]]
    for corner in CORNERS:
        edges = [entry["edges"][corner] for entry in in_use if corner in entry["used"]]
        if edges:
            lines.append("%-16s bands %2d  edge step %.3f to %.3f ps"
                         % (corner, len(edges), min(edges), max(edges)))
    worst = max(in_use, key=lambda entry: entry["worst_pct"]) if in_use else None
    if worst:
        lines.append("worst deviation %.1f %% at band %d, setting %d"
                     % (worst["worst_pct"], worst["band"], worst["setting"]))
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write rtl/band_table.sv from the dco band tables.")
    parser.add_argument("sources", nargs="*", metavar="CORNER=PATH",
                        help="band_table.csv of each corner (default: the dco bench's run folders)")
    parser.add_argument("--target", type=float, default=TARGET_EDGE_PS, help="edge step target, ps")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        sources = parse_sources(args.sources)
        tables = {corner: read_table(path) for corner, path in sources.items()}
        table = entries(tables, args.target)
    except TableError as error:
        print("band_table: %s" % error, file=sys.stderr)
        return 1
    args.output.write_text(verilog(table, sources, args.target))
    print(summary(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
