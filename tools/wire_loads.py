#!/usr/bin/env python3
# ===========================================================================
# wire_loads.py   doubled wire-load study against the nominal run
# ===========================================================================
import argparse
import hashlib
import json
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mamspineclock import limits  # noqa: E402
from mamspineclock.limits import InputError  # noqa: E402

CONFIG = ROOT / "signoff" / "mamspineclock.toml"
NOMINAL = "build/signoff/mamspineclock/spec/values.csv"
RUNS = "build/wireloads"
DOCUMENT = "doc/notes/wire_loads.rst"
WIRE = 2.0


@dataclass
class Setup:
    corners: list
    typical: str
    rows: list
    benches: dict


# ---------------------------------------------------------------------------
# Configuration and limits
# ---------------------------------------------------------------------------

def load_toml(path, seen):
    path = Path(path)
    if path in seen:
        raise InputError("%s: included twice" % path)
    seen.add(path)
    data = limits.read_toml(path)
    parts = [(path, data)]
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        parts += load_toml(project_root(path) / name, seen)
    return parts


def project_root(config):
    """signoff resolves paths from the project's root, the parent of signoff/."""
    return Path(config).resolve().parent.parent


def read_setup(config=CONFIG):
    parts = load_toml(config, set())
    corners, rows, benches = [], [], {}
    for path, data in parts:
        for entry in data.get("corner", []):
            if "name" not in entry or "process" not in entry:
                raise InputError("%s: corner without name or process" % path)
            corners.append((entry["name"], entry["process"]))
        for entry in data.get("bench", []):
            if "name" not in entry:
                raise InputError("%s: bench without a name" % path)
            benches[entry["name"]] = entry.get("no_corners")

    # rows after every part's corners, since a row may name a corner of an included file
    names = [name for name, _ in corners]
    for path, data in parts:
        rows += limits.spec_rows(path, data.get("spec", []), names)
    limits.check_names(config, rows)

    typical = [name for name, process in corners if process == "tt"]
    if not typical:
        raise InputError("%s: no typical (tt) corner" % config)

    # typical first, then the order of the limits
    order = [typical[0]] + [name for name, _ in corners if name != typical[0]]
    return Setup(order, typical[0], rows, benches)


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def read_values(path, setup, settings, unjudged=False):
    # The study's shorter message for a value that is not a number is kept, since its tests match on it.
    return limits.read_values(path, setup.corners, setup.rows, settings,
                              not_a_number="'{text}' is not a number", unjudged=unjudged)


def changed_blocks(folder, root=ROOT):
    """Input files whose digest in the nominal run's report differs from the project's."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise InputError("%s: no such file" % path)
    try:
        inputs = json.loads(path.read_text())["inputs"]
    except (ValueError, KeyError, TypeError):
        raise InputError("%s: no 'inputs' digests" % path) from None
    if not isinstance(inputs, dict) or not inputs:
        raise InputError("%s: no 'inputs' digests" % path)
    changed = []
    for name, digest in sorted(inputs.items()):
        local = Path(root) / name
        if not local.is_file() or hashlib.sha256(local.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# ---------------------------------------------------------------------------
# Corners to rerun
# ---------------------------------------------------------------------------

def worst_corner(row, nominal, setup):
    """Corner with the least nominal margin, typical first on a tie."""
    measured = [(row.margin(nominal[(row.name, corner)]), position, corner)
                for position, corner in enumerate(setup.corners)
                if row.applies(corner) and (row.name, corner) in nominal]
    if not measured:
        return None
    return min(measured)[2]


def rerun_benches(setup):
    """Benches with corners and at least one row, in the configuration's order."""
    return [bench for bench, reason in setup.benches.items()
            if reason is None and any(row.bench == bench for row in setup.rows)]


def plan(setup, nominal):
    """[(bench, corner)] to rerun: typical and the worst corner of each row."""
    runs = []
    for bench in rerun_benches(setup):
        wanted = {setup.typical}
        for row in setup.rows:
            if row.bench == bench:
                corner = worst_corner(row, nominal, setup)
                if corner is not None:
                    wanted.add(corner)
        runs += [(bench, corner) for corner in setup.corners if corner in wanted]
    return runs


def run_folder(root, bench, corner):
    return Path(root) / ("%s_%s" % (bench, corner))


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def read_runs(root, runs, setup):
    """Doubled values of every planned run, and the runs that gave nothing."""
    doubled, empty = {}, []
    for bench, corner in runs:
        path = run_folder(root, bench, corner) / "spec" / "values.csv"
        # A doubled run at one corner also prints rows that the limits judge
        # elsewhere only (the loop bench's lock_typical and power at ss).
        values = read_values(path, setup, {"wire": WIRE}, unjudged=True)
        stray = sorted({(name, where) for name, where in values
                        if where != corner or name not in bench_rows(setup, bench)})
        if stray:
            raise InputError("%s: %s at %s does not belong to the %s run at %s"
                             % (path, stray[0][0], stray[0][1], bench, corner))
        if not values:
            empty.append((bench, corner))
        doubled.update(values)
    return doubled, empty


def bench_rows(setup, bench):
    return {row.name for row in setup.rows if row.bench == bench}


def compare(setup, nominal, runs, doubled, empty, missing):
    """Table lines and the reason for every row without a doubled figure.

    missing maps each planned (bench, corner) that left no values.csv to
    its run folder.
    """
    lines, absent = [], []
    rerun = {}
    for bench, corner in runs:
        rerun.setdefault(bench, []).append(corner)
    for row in setup.rows:
        worst = worst_corner(row, nominal, setup)
        first = [corner for corner in setup.corners if row.applies(corner)][:1]
        if row.bench not in setup.benches:
            skip, reason, corners = "no bench", "no %s bench in the configuration" % row.bench, first
        elif setup.benches[row.bench] is not None:
            skip, corners = "not rerun", first
            reason = "the %s bench is not rerun, %s" % (row.bench, setup.benches[row.bench])
        else:
            skip, reason = None, None
            corners = [corner for corner in rerun.get(row.bench, []) if row.applies(corner)]
        for corner in corners:
            before = nominal.get((row.name, corner))
            after = doubled.get((row.name, corner))
            why = reason
            if why is None and after is None:
                if (row.bench, corner) in missing:
                    why = "no run in %s" % missing[(row.bench, corner)]
                elif (row.bench, corner) in empty:
                    why = "the %s bench printed no figure at %s" % (row.bench, corner)
                else:
                    why = "the %s bench did not print %s at %s" % (row.bench, row.figure, corner)
                    if before is None:
                        why += ", and the nominal values.csv has no figure for the row there"
            if why is not None:
                absent.append((row, corner, why))
            lines.append({"row": row, "corner": corner, "worst": corner == worst,
                          "nominal": before, "doubled": after, "skip": skip})
    return lines, absent


def status(line):
    row = line["row"]
    if line["skip"]:
        text = line["skip"]
    elif line["doubled"] is None:
        text = "no figure"
    else:
        text = "met" if row.margin(line["doubled"]) >= 0 else "missed"
    return text + (", stretch" if row.stretch else "")


def failures(lines):
    """Binding rows missed with doubled loads, and stretch rows missed."""
    missed = [line for line in lines
              if line["doubled"] is not None and line["row"].margin(line["doubled"]) < 0]
    return ([line for line in missed if not line["row"].stretch],
            [line for line in missed if line["row"].stretch])


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def number(value):
    return "" if value is None else "%.4g" % value


def signed(value):
    return "" if value is None else "%+.3g" % value


def simple_table(header, rows):
    widths = [max(len(cells[k]) for cells in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(),
            rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
             for cells in rows]
    text.append(rule)
    return text


def title(text, mark, over=False):
    rule = mark * len(text)
    return ([rule] if over else []) + [text, rule, ""]


def paragraph(text, width=75, indent=""):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = indent + word
        else:
            line = "%s %s" % (line, word) if line else word
    return lines + [line, ""]


def bullet(text):
    return paragraph("- " + text, indent="  ")[:-1]


def result_cells(line):
    row = line["row"]
    before, after = line["nominal"], line["doubled"]
    unit = " (%s)" % row.unit if row.unit else ""
    return [row.name, row.figure + unit, line["corner"] + (" *" if line["worst"] else ""),
            row.limit_text(),
            number(before), signed(None if before is None else row.margin(before)),
            number(after), signed(None if after is None else row.margin(after)),
            signed(None if before is None or after is None else after - before),
            status(line)]


def failure_line(root, bench, corner):
    """Last 'BENCH bench failed:' line of a run's command log, or None."""
    found = []
    for log in sorted((run_folder(root, bench, corner) / "spec" / bench).glob("*/command.log")):
        found += [line.strip() for line in log.read_text(errors="replace").splitlines()
                  if line.startswith("%s bench failed:" % bench)]
    return found[-1] if found else None


def render(setup, nominal_folder, commit, changed, root, runs, empty, lines, absent,
           doubled_commit=None):
    text = title("Doubled wire loads", "=", over=True)
    text += paragraph(
        "Nothing analog is drawn on ASAP7, so there is no extracted netlist to simulate. "
        "The layout step is replaced by a study that doubles every wire load of the "
        "schematic, reruns the benches with analog rows and reports how each row's "
        "figure and margin move.")
    text += paragraph(
        "This note is generated by tools/wire_loads.py, which make wire-loads calls after "
        "its runs, and is rewritten on every run of that target.")

    text += title("1 Study", "=")
    text += paragraph(
        "Every local net carries 0.15 fF in the schematic, and each spine line is twenty "
        "RC segments at 0.5 ohm/um and 0.2 fF/um. Both are scaled by the deck parameter "
        "wire, which is 1 in every other run. The study runs with wire = 2, so the loads "
        "become those of the following table, each still spread by rscale or cscale at "
        "the corner.")
    text += simple_table(["load", "nominal", "doubled"], [
        ["local net", "0.15 fF", "0.30 fF"],
        ["spine line, per um", "0.5 ohm, 0.2 fF", "1.0 ohm, 0.4 fF"],
        ["spine line, 25 um segment", "12.5 ohm, 5 fF", "25 ohm, 10 fF"],
    ])
    text.append("")
    text += paragraph(
        "Each bench with analog rows (%s) is run by signoff sim with --at wire=2 at the "
        "typical corner and at the worst corner of each of its rows. The worst corner of "
        "a row is the one with the least margin in the nominal run, with a tie going to "
        "the typical corner and then to the order of the limits. The model and loop "
        "benches fit their behavioural loop from their own block runs at the corner, so "
        "the doubled loop is closed around the gain that the doubled DCO itself shows."
        % ", ".join(rerun_benches(setup)))
    skipped = [bench for bench, reason in setup.benches.items() if reason is not None]
    for bench in skipped:
        text += paragraph(
            "The %s bench has no analog part and is not rerun, because %s. Its rows are "
            "shown with their nominal figures only." % (bench, setup.benches[bench]))
    text += paragraph(
        "Margin is the distance to the limit in the row's unit, positive when the row is "
        "met. A row with both a lower and an upper bound takes the nearer one. Stretch "
        "rows are shown and marked, and gate nothing.")

    text += title("2 Results", "=")
    text += paragraph(
        "Every row of the limits is given in the following table at each corner where "
        "its bench was rerun, with the nominal and the doubled figure, their margins and "
        "the change of the figure. The corner marked * is the row's worst corner in the "
        "nominal run. Figures are rounded to four digits.")
    header = ["row", "figure", "corner", "limit", "nominal", "margin", "doubled", "margin",
              "change", "status"]
    text += simple_table(header, [result_cells(line) for line in lines])
    text.append("")

    text += title("3 Runs", "=")
    text += paragraph(
        "The nominal figures come from the whole signoff run in %s, taken as a run of "
        "commit %s." % (nominal_folder, commit))
    if doubled_commit and doubled_commit != commit:
        text += paragraph("The doubled runs were made from commit %s." % doubled_commit)
    if changed:
        text += paragraph(
            "The block netlists that its report records differ from those of the project "
            "in %s, so the nominal run is not of this design, and the comparison does not "
            "hold until a whole run is made on it." % ", ".join(changed))
    else:
        text += paragraph("The block netlists that its report records match those of the "
                          "project.")
    unread = [run for run in runs
              if not (run_folder(root, *run) / "spec" / "values.csv").is_file()]
    if unread:
        if len(unread) == len(runs):
            count = "None of the %d doubled runs has left a values.csv" % len(runs)
        else:
            count = "%d of the %d doubled runs left no values.csv" % (len(unread), len(runs))
        text += paragraph("%s, so the study is open until they are made. Their rows are "
                          "listed in section 4.2." % count)
    text += paragraph("The doubled runs are given in the following table. The output of "
                      "signoff sim for each run is kept beside its folder, with .log added "
                      "to the folder's name.")
    cells = []
    for bench, corner in runs:
        folder = run_folder(root, bench, corner)
        if not (folder / "spec" / "values.csv").is_file():
            result = "no values.csv"
        elif (bench, corner) in empty:
            result = "no figure printed"
        else:
            result = "%d rows read" % sum(1 for line in lines if line["row"].bench == bench
                                        and line["corner"] == corner
                                        and line["doubled"] is not None)
        cells.append([bench, corner, str(folder), result])
    text += simple_table(["bench", "corner", "run folder", "result"], cells)
    text.append("")
    for bench, corner in empty:
        reason = failure_line(root, bench, corner)
        if reason:
            text += paragraph("The %s bench at %s printed no figure. Its output ends with: %s"
                              % (bench, corner, reason))

    text += title("4 Failed and missing rows", "=")
    binding, stretch = failures(lines)
    text += title("4.1 Rows missed with doubled loads", "-")
    if binding:
        text += paragraph("The following rows miss their limit with doubled loads.")
        for line in binding:
            text += item_lines(line)
        text.append("")
    else:
        text += paragraph("No binding row misses its limit in the doubled runs.")
    if stretch:
        text += paragraph("The following stretch rows are missed with doubled loads. They "
                          "gate nothing.")
        for line in stretch:
            text += item_lines(line)
        text.append("")

    text += title("4.2 Rows without a doubled figure", "-")
    if absent:
        text += paragraph("The rows without a doubled figure are given below, grouped by "
                          "the reason.")
        grouped = {}
        for row, corner, why in absent:
            names = grouped.setdefault(why, [])
            if row.name not in names:
                names.append(row.name)
        for why, names in grouped.items():
            text += bullet("%s: %s." % (why[0].upper() + why[1:], ", ".join(names)))
        text.append("")
    else:
        text += paragraph("Every row has a doubled figure.")
    return "\n".join(text).rstrip() + "\n"


def item_lines(line):
    row = line["row"]
    unit = " %s" % row.unit if row.unit else ""
    before = line["nominal"]
    if before is None:
        earlier = "no nominal figure"
    elif row.margin(before) < 0:
        earlier = "missed in the nominal run as well, at %s%s" % (number(before), unit)
    else:
        earlier = "met in the nominal run at %s%s" % (number(before), unit)
    return bullet("%s at %s: %s%s against %s, %s." % (
        row.name, line["corner"], number(line["doubled"]), unit, row.limit_text(), earlier))


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def nominal_values(path, setup):
    path = Path(path)
    if not path.is_file():
        raise InputError("%s: no nominal run; make signoff (or CI) leaves it" % path)
    return read_values(path, setup, {})


def show_plan(args):
    setup = read_setup(args.config)
    nominal = nominal_values(args.nominal, setup)
    for bench, corner in plan(setup, nominal):
        print("%s/%s" % (bench, corner))
    return 0


def write_table(args):
    setup = read_setup(args.config)
    nominal = nominal_values(args.nominal, setup)
    nominal_folder = Path(args.nominal).parent.parent
    changed = changed_blocks(nominal_folder, project_root(args.config))
    runs = plan(setup, nominal)

    missing = {run: run_folder(args.root, *run) for run in runs
               if not (run_folder(args.root, *run) / "spec" / "values.csv").is_file()}
    doubled, empty = read_runs(args.root, [run for run in runs if run not in missing], setup)
    lines, absent = compare(setup, nominal, runs, doubled, empty, missing)

    Path(args.out).write_text(render(setup, nominal_folder, args.commit, changed, args.root,
                                     runs, empty, lines, absent, args.doubled_commit))
    binding, _ = failures(lines)
    print("wire loads: %d runs, %d rows missed, %d without a doubled figure, written to %s"
          % (len(runs), len(binding), len(absent), args.out))

    problems = ["no run in %s" % folder for folder in missing.values()]
    problems += ["the %s bench printed no figure at %s" % run for run in empty]
    if changed:
        problems.append("the nominal run's %s differ from the project's" % ", ".join(changed))
    for problem in problems:
        print("wire loads: %s" % problem, file=sys.stderr)
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Doubled wire-load study")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--nominal", default=NOMINAL, help="values.csv of the whole nominal run")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corners", help="print BENCH/CORNER of every doubled run")
    table = commands.add_parser("table", help="write the document from the doubled runs")
    table.add_argument("--root", default=RUNS, help="folder of the BENCH_CORNER runs")
    table.add_argument("--commit", required=True, help="commit of the nominal run")
    table.add_argument("--doubled-commit", help="commit of the doubled runs, when it differs")
    table.add_argument("--out", default=DOCUMENT)
    args = parser.parse_args(argv)
    try:
        return show_plan(args) if args.command == "corners" else write_table(args)
    except InputError as error:
        print("wire loads: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
