#!/usr/bin/env python3
# ===========================================================================
# datasheet.py   performance table of the datasheet from a run
# ===========================================================================
import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamspineclock.limits import (InputError, Row, check_names, read_limits,  # noqa: E402
                                  read_toml, read_values, spec_rows)

LIMITS = ROOT / "signoff" / "mamspineclock.limits.toml"
CONFIG = ROOT / "signoff" / "mamspineclock.toml"
PENDING = ROOT / "signoff" / "pending"
OUTPUT = ROOT / "doc" / "datasheet_performance.rst"
VALUES = Path("spec") / "values.csv"
DESIGN = "mamspineclock"
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")

TRANSISTORS = "transistors (%s bench)"
FITTED = "model fitted to the corner's transistor blocks (model bench)"
BENCH_KINDS = {"dco":   TRANSISTORS % "dco",
               "spine": TRANSISTORS % "spine",
               "gate":  TRANSISTORS % "gate",
               "loop":  TRANSISTORS % "loop",
               "logic": "RTL (logic bench)",
               "flow":  "OpenROAD (flow bench)"}
FIGURE_KINDS = {"model.lock_time_us":        FITTED,
                "model.track_bw_mhz":        FITTED,
                "model.rj_rms_ps":           "estimate (model bench)",
                "loop.model_step_error_pct": "model against transistors (loop bench)"}


@dataclass
class Result:
    row: Row
    kind: str
    expected: list
    values: dict = field(default_factory=dict)
    pending: str = None

    @property
    def measured(self):
        return bool(self.values)

    @property
    def missing(self):
        return [corner for corner in self.expected if corner not in self.values]

    @property
    def worst_corner(self):
        """Corner of least margin, ties going to the earlier corner of the limits."""
        present = [corner for corner in self.expected if corner in self.values]
        return min(present, key=lambda corner: self.row.margin(self.values[corner]))

    @property
    def worst(self):
        return self.values[self.worst_corner]


# ---------------------------------------------------------------------------
# Kind of run and pending rows
# ---------------------------------------------------------------------------

def kind_of(figure):
    if figure in FIGURE_KINDS:
        return FIGURE_KINDS[figure]
    bench = figure.split(".")[0]
    if bench not in BENCH_KINDS:
        raise InputError("figure %s: no kind of run is known for it" % figure)
    return BENCH_KINDS[bench]


def read_pending(path):
    """(key, reason) of every row of a pending list, in order."""
    path = Path(path)
    if not path.is_file():
        raise InputError("%s: no such file" % path)
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise InputError("%s line %d: '%s' has a key but no reason" % (path, number, line.strip()))
        entries.append((words[0], " ".join(words[1].split())))
    return entries


def pending_reason(entries, row):
    for key, reason in entries:
        parts = key.split(":")
        if (len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(DESIGN, parts[0])
                and fnmatch.fnmatchcase(row, parts[2])):
            return reason
    return None


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def collect(corners, rows, values, pending):
    results = []
    for row in rows:
        expected = list(row.corners) if row.corners is not None else list(corners)
        found = {corner: values[(row.name, corner)] for corner in expected
                 if (row.name, corner) in values}
        results.append(Result(row, kind_of(row.figure), expected, found,
                              pending_reason(pending, row.name)))
    return results


def number(value):
    return "%.4g" % value


def escape(text):
    """Text that reStructuredText prints as written, inline markup characters escaped."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\s|$|[.,;:)])", r"\\_", text)


def quantity(value, unit):
    return number(value) + (" " + unit if unit else "")


def nearer_limit(row, value):
    if row.low is None:
        return row.high
    if row.high is None:
        return row.low
    return row.low if value - row.low < row.high - value else row.high


def margin_text(result):
    row, worst = result.row, result.worst
    margin = row.margin(worst)
    text = ("%+.4g" % margin) + (" " + row.unit if row.unit else "")
    limit = nearer_limit(row, worst)
    if limit == 0:
        return [text]
    return [text, "%+.1f %% of the limit" % (100 * margin / abs(limit))]


def parameter_text(result, rows):
    row = result.row
    about = row.about
    if not about:
        about = next((other.about for other in rows if other.figure == row.figure and other.about), "")
    about = escape(about[:1].upper() + about[1:]) if about else "Figure ``%s``." % row.figure
    if not about.endswith("."):
        about += "."
    return ["``%s``%s" % (row.name, " (stretch)" if row.stretch else ""), about]


def note_text(result):
    row = result.row
    sentences = []
    if row.corners is not None and len(row.corners) == 1:
        because = ", because " + escape(row.reason) if row.reason else ""
        sentences.append("Judged at %s only%s." % (row.corners[0], because))
    if not result.measured:
        sentences.append("No value in the run.")
    elif result.missing:
        sentences.append("No value at %s, so the worst figure is that of the other corners."
                         % ", ".join(result.missing))
    missed = result.measured and row.margin(result.worst) < 0
    if missed:
        sentences.append("Missed, and a stretch row gates nothing." if row.stretch else "Missed.")
    if result.pending:
        sentences.append("Open on the pending list (%s)." % escape(result.pending))
    elif (missed or not result.measured) and not row.stretch:
        sentences.append("The pending list has no row for it.")
    return " ".join(sentences)


def cells(result, rows):
    row = result.row
    if not result.measured:
        body = [["not measured"], [], [], [result.kind]]
    else:
        body = [[quantity(result.worst, row.unit)], margin_text(result), [result.worst_corner],
                [result.kind]]
    limit = row.limit_text(lambda value: quantity(value, row.unit))
    return [parameter_text(result, rows), [limit]] + body + [[note_text(result)]]


def list_table(header, table, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: %s" % " ".join(map(str, widths)), ""]
    for line in [[[text] for text in header]] + table:
        for column, paragraphs in enumerate(line):
            lead = "   * -" if column == 0 else "     -"
            paragraphs = [text for text in paragraphs if text]
            if not paragraphs:
                lines.append(lead)
            for index, text in enumerate(paragraphs):
                if index:
                    lines.append("")
                wrapped = paragraph(text, 72)
                lines.append((lead if index == 0 else "      ") + " " + wrapped[0])
                lines += ["       " + part for part in wrapped[1:]]
    return lines


def command_text(args):
    words = ["python3", "tools/datasheet.py", "--run", str(args.run), "--commit", args.commit]
    for option, value, default in (("--limits", args.limits, LIMITS), ("--config", args.config, CONFIG),
                                   ("--pending", args.pending, PENDING), ("--out", args.out, OUTPUT)):
        if Path(value).resolve() != default:
            words += [option, str(value)]
    return " ".join(words)


def render(results, rows, args):
    run = Path(args.run)
    text = [".. Generated by %s" % command_text(args),
            "   from the run folder %s, a whole run of commit %s." % (run, args.commit),
            "   It is rewritten on every run of that command.",
            ""]

    text += paragraph("The figures below are those of the whole sign-off run of commit %s, read "
                      "from %s. Each bench's own output is in %s, and the limits are the "
                      "specification's, but for the rows that the project adds of its own, "
                      "which say so." % (args.commit, run / VALUES, run / "spec" / "BENCH" / "CORNER"))
    text += [""]
    met = sum(1 for result in results
              if result.measured and not result.missing and result.row.margin(result.worst) >= 0)
    text += paragraph("Every row of the specification and of the project's own is given in the "
                      "following table. Of its %d rows, %d are met at every corner that judges "
                      "them in this run." % (len(results), met))
    text += [""]
    header = ["parameter", "limit", "worst figure", "margin", "worst corner", "run", "note"]
    text += list_table(header, [cells(result, rows) for result in results], (22, 9, 9, 12, 12, 14, 22))
    return "\n".join(text) + "\n"


def paragraph(text, width=79):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = word if not line else line + " " + word
    return lines + [line]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def own_rows(path, corners):
    """The project's own [[spec]] rows, which its configuration adds to the limits."""
    rows = spec_rows(path, read_toml(path).get("spec", []), corners)
    return [replace(row, about=(row.about or row.name) + ", a row of the project's own")
            for row in rows]


def build(args):
    if not COMMIT.match(args.commit):
        raise InputError("commit '%s' is not 7 to 40 lower-case hex digits" % args.commit)
    corners, rows = read_limits(args.limits)
    rows += own_rows(args.config, corners)
    check_names(args.config, rows)
    values = read_values(Path(args.run) / VALUES, corners, rows)
    pending = read_pending(args.pending)
    results = collect(corners, rows, values, pending)
    return render(results, rows, args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--run", required=True, help="signoff run folder, holding spec/values.csv")
    parser.add_argument("--commit", required=True, help="commit of that run")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--config", default=CONFIG, help="configuration holding the project's own rows")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--out", default=OUTPUT)
    args = parser.parse_args(argv)

    try:
        text = build(args)
    except InputError as error:
        print("datasheet: %s" % error, file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print("datasheet: wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
