# ===========================================================================
# test_datasheet.py   performance table of the datasheet
# ===========================================================================
import shutil
from pathlib import Path

import pytest

from tools import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"

TT, SS, FF = "tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def make_run(folder, values):
    spec = folder / "run" / "spec"
    spec.mkdir(parents=True)
    if values is not None:
        shutil.copy(CASES / values, spec / "values.csv")
    return folder / "run"


def generate(folder, values="values_first.csv", limits="limits.toml", pending="pending",
             config="config.toml"):
    run = make_run(folder, values)
    out = folder / "performance.rst"
    status = datasheet.main(["--run", str(run), "--commit", "0123abc", "--limits", str(CASES / limits),
                             "--config", str(CASES / config), "--pending", str(CASES / pending),
                             "--out", str(out)])
    return status, out.read_text() if out.is_file() else None


def results(values):
    corners, rows = datasheet.read_limits(CASES / "limits.toml")
    found = datasheet.read_values(CASES / values, corners, rows)
    pending = datasheet.read_pending(CASES / "pending")
    return {result.row.name: result for result in datasheet.collect(corners, rows, found, pending)}


def table_rows(text):
    """Cells of each table row, keyed by row name, one string a cell."""
    rows, cells = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            cells = [line[7:]]
            rows[line[7:].split()[0].strip("`")] = cells
        elif line.startswith("     -") and cells is not None:
            cells.append(line[7:])
        elif line.startswith("       ") and cells is not None:
            cells[-1] += " " + line.strip()
    return rows


# ---------------------------------------------------------------------------
# Worst figure and margin
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst_corner", [("values_first.csv", SS), ("values_second.csv", FF)])
def test_max_row_takes_highest(values, worst_corner):
    result = results(values)["low_end"]
    assert result.worst_corner == worst_corner
    assert result.worst == pytest.approx(4.6)
    assert result.row.margin(result.worst) == pytest.approx(0.4)


@pytest.mark.parametrize("values, worst_corner", [("values_first.csv", SS), ("values_second.csv", FF)])
def test_min_row_takes_lowest(values, worst_corner):
    result = results(values)["high_end"]
    assert result.worst_corner == worst_corner
    assert result.worst == pytest.approx(6.6)
    assert result.row.margin(result.worst) == pytest.approx(0.6)


@pytest.mark.parametrize("values, corner", [("values_first.csv", SS), ("values_second.csv", FF)])
def test_table_gives_margin_in_unit_and_percent(tmp_path, values, corner):
    status, text = generate(tmp_path, values)
    assert status == 0
    rows = table_rows(text)
    assert rows["low_end"][1:5] == ["at most 5 GHz", "4.6 GHz", "+0.4 GHz +8.0 % of the limit", corner]
    assert rows["high_end"][1:5] == ["at least 6 GHz", "6.6 GHz", "+0.6 GHz +10.0 % of the limit", corner]
    assert rows["low_end_stretch"][3] == "-0.6 GHz -15.0 % of the limit"


def test_escape_keeps_text_as_written():
    assert datasheet.escape("2*N rows_ and band_table `x` a|b") == "2\\*N rows\\_ and band_table \\`x\\` a\\|b"


def test_kind_of_run():
    found = results("values_first.csv")
    assert found["low_end"].kind == "transistors (dco bench)"
    assert found["jitter"].kind == "estimate (model bench)"
    assert found["slack"].kind == "OpenROAD (flow bench)"
    with pytest.raises(datasheet.InputError, match="no kind of run"):
        datasheet.kind_of("model.unknown_figure")


# ---------------------------------------------------------------------------
# Rows without a full set of values
# ---------------------------------------------------------------------------

def test_row_with_no_value(tmp_path):
    status, text = generate(tmp_path)
    assert status == 0
    pulse = table_rows(text)["pulse"]
    assert pulse[2] == "not measured"
    assert pulse[3] == pulse[4] == ""
    assert "Open on the pending list (gate bench not built yet)." in pulse[6]

    violations = table_rows(text)["violations"]
    assert violations[2] == "not measured"
    assert "The pending list has no row for it." in violations[6]


def test_typical_row_and_missing_corner(tmp_path):
    status, text = generate(tmp_path)
    assert status == 0
    rows = table_rows(text)
    assert rows["power"][4] == TT
    assert "Judged at tt_0p70v_25c only, because the specification bounds power" in rows["power"][6]
    assert "No value at ff_0p735v_m40c" in rows["jitter"][6]
    assert rows["slack"][3] == "-0.25"
    assert "Missed." in rows["slack"][6]
    assert "Missed, and a stretch row gates nothing." in rows["low_end_stretch"][6]
    assert "(stretch)" in rows["low_end_stretch"][0]


def test_header_names_command_run_and_commit(tmp_path):
    status, text = generate(tmp_path)
    assert status == 0
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by python3 tools/datasheet.py --run %s --commit 0123abc"
                               % (tmp_path / "run"))
    assert "commit 0123abc" in lines[1]


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", [
    (None, "no such file"),
    ("values_garbled.csv", "'4.6.1' of row low_end is not a number"),
    ("values_short_line.csv", "line 3: 3 cells"),
    ("values_unknown_row.csv", "no row f_middle"),
    ("values_wrong_unit.csv", "unit 'MHz'"),
])
def test_bad_values_fail(tmp_path, capsys, values, message):
    status, text = generate(tmp_path, values)
    assert status != 0
    assert text is None
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("limits, pending, message", [
    ("limits_missing.toml", "pending", "no such file"),
    ("limits_garbled.toml", "pending", "limits_garbled.toml"),
    ("limits.toml", "pending_missing", "no such file"),
    ("limits.toml", "pending_garbled", "has a key but no reason"),
])
def test_bad_limits_or_pending_fail(tmp_path, capsys, limits, pending, message):
    status, text = generate(tmp_path, limits=limits, pending=pending)
    assert status != 0
    assert text is None
    assert message in capsys.readouterr().err


def test_bad_commit_fails(tmp_path, capsys):
    run = make_run(tmp_path, "values_first.csv")
    status = datasheet.main(["--run", str(run), "--commit", "HEAD", "--limits", str(CASES / "limits.toml"),
                             "--pending", str(CASES / "pending"), "--out", str(tmp_path / "out.rst")])
    assert status != 0
    assert "commit 'HEAD'" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Rows of the project's own
# ---------------------------------------------------------------------------

def test_own_row_is_given_and_marked(tmp_path):
    run = make_run(tmp_path, "values_first.csv")
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("drift_wide,tt_0p70v_25c,4,,schematic\n")
    out = tmp_path / "performance.rst"
    status = datasheet.main(["--run", str(run), "--commit", "0123abc",
                             "--limits", str(CASES / "limits.toml"),
                             "--config", str(CASES / "config.toml"),
                             "--pending", str(CASES / "pending"), "--out", str(out)])
    assert status == 0
    cells = table_rows(out.read_text())["drift_wide"]
    assert "a row of the project's own" in " ".join(cells)
    assert "Missed." in " ".join(cells) and "4" in cells


def test_own_row_that_repeats_a_limit_fails(tmp_path):
    status, text = generate(tmp_path, config="config_twice.toml")
    assert status == 1 and text is None


def test_missing_config_fails(tmp_path):
    status, text = generate(tmp_path, config="none.toml")
    assert status == 1 and text is None
