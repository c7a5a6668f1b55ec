# ===========================================================================
# test_wire_loads.py   doubled wire-load study against the nominal run
# ===========================================================================
import hashlib
import json
import shutil
from pathlib import Path

import pytest

from tools import wire_loads

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

TT, SS, FF = "tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"
DOUBLED = {("dco", TT): "wire_dco_tt.csv", ("dco", SS): "wire_dco_ss.csv",
           ("dco", FF): "wire_dco_ff.csv", ("spine", TT): "wire_spine_tt.csv",
           ("spine", SS): "wire_spine_ss.csv"}


# ---------------------------------------------------------------------------
# Small project
# ---------------------------------------------------------------------------

def make_project(folder, doubled=DOUBLED):
    """Configuration, one block, the nominal run and the doubled runs under folder."""
    (folder / "signoff").mkdir()
    (folder / "blocks").mkdir()
    shutil.copy(CASES / "wire_config.toml", folder / "signoff" / "wire.toml")
    shutil.copy(CASES / "wire_block.sp", folder / "blocks" / "wire_block.sp")

    nominal = folder / "build" / "signoff" / "wire" / "spec"
    nominal.mkdir(parents=True)
    shutil.copy(CASES / "wire_nominal.csv", nominal / "values.csv")
    digest = hashlib.sha256((CASES / "wire_block.sp").read_bytes()).hexdigest()
    (nominal.parent / "report.json").write_text(
        json.dumps({"inputs": {"blocks/wire_block.sp": digest}}))

    for (bench, corner), name in doubled.items():
        spec = folder / "build" / "wireloads" / ("%s_%s" % (bench, corner)) / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASES / name, spec / "values.csv")
    return folder


def run_table(folder, capsys=None):
    document = folder / "wire_loads.rst"
    status = wire_loads.main([
        "--config", str(folder / "signoff" / "wire.toml"),
        "--nominal", str(folder / "build" / "signoff" / "wire" / "spec" / "values.csv"),
        "table", "--root", str(folder / "build" / "wireloads"), "--commit", "0000000",
        "--out", str(document)])
    return status, document.read_text() if document.is_file() else None


def table_line(document, row, corner):
    found = [line for line in document.splitlines()
             if line.split()[:1] == [row] and corner in line]
    assert len(found) == 1, (row, corner, found)
    return found[0]


@pytest.fixture
def setup():
    return wire_loads.read_setup(CASES / "wire_config.toml")


def rows(setup):
    return {row.name: row for row in setup.rows}


# ---------------------------------------------------------------------------
# Margin
# ---------------------------------------------------------------------------

def test_margin_of_min_row(setup):
    row = rows(setup)["f_high"]
    assert row.margin(7.0) == pytest.approx(0.5)
    assert row.margin(6.0) == pytest.approx(-0.5)


def test_margin_of_max_row(setup):
    row = rows(setup)["f_low"]
    assert row.margin(4.394) == pytest.approx(0.606)
    assert row.margin(5.2) == pytest.approx(-0.2)


def test_margin_of_min_and_max_row_takes_the_nearer_bound(setup):
    row = rows(setup)["duty"]
    assert row.margin(52.0) == pytest.approx(1.0)
    assert row.margin(47.5) == pytest.approx(0.5)
    assert row.margin(46.0) == pytest.approx(-1.0)
    assert row.margin(55.15) == pytest.approx(-2.15)


# ---------------------------------------------------------------------------
# Worst corner and plan
# ---------------------------------------------------------------------------

def test_worst_corner_of_max_row_in_both_orders(setup):
    row = rows(setup)["f_low"]
    assert wire_loads.worst_corner(row, {("f_low", TT): 2.0, ("f_low", SS): 4.5}, setup) == SS
    assert wire_loads.worst_corner(row, {("f_low", TT): 4.5, ("f_low", SS): 2.0}, setup) == TT


def test_worst_corner_of_min_row_in_both_orders(setup):
    row = rows(setup)["f_high"]
    assert wire_loads.worst_corner(row, {("f_high", SS): 7.0, ("f_high", FF): 20.0}, setup) == SS
    assert wire_loads.worst_corner(row, {("f_high", SS): 20.0, ("f_high", FF): 7.0}, setup) == FF


def test_worst_corner_of_min_and_max_row_in_both_orders(setup):
    row = rows(setup)["duty"]
    assert wire_loads.worst_corner(row, {("duty", SS): 47.5, ("duty", FF): 52.0}, setup) == SS
    assert wire_loads.worst_corner(row, {("duty", SS): 52.0, ("duty", FF): 47.5}, setup) == FF


def test_worst_corner_tie_goes_to_typical(setup):
    row = rows(setup)["f_low"]
    values = {("f_low", FF): 4.0, ("f_low", TT): 4.0, ("f_low", SS): 4.0}
    assert wire_loads.worst_corner(row, values, setup) == TT


def test_worst_corner_keeps_to_the_rows_corners(setup):
    row = rows(setup)["power"]
    assert wire_loads.worst_corner(row, {("power", TT): 1.0, ("power", SS): 40.0}, setup) == TT


def test_plan_from_the_nominal_run(setup):
    nominal = wire_loads.read_values(CASES / "wire_nominal.csv", setup, {})
    assert wire_loads.plan(setup, nominal) == [
        ("dco", TT), ("dco", SS), ("dco", FF), ("spine", TT), ("spine", SS)]


def test_project_configuration_reruns_the_analog_benches():
    setup = wire_loads.read_setup()
    assert wire_loads.rerun_benches(setup) == ["dco", "spine", "gate", "model", "loop"]
    assert setup.benches["logic"] is not None
    assert setup.typical == TT


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def test_table_of_every_row(tmp_path):
    status, document = run_table(make_project(tmp_path))
    assert status == 0

    line = table_line(document, "f_low", FF + " *")
    assert line.split()[-6:] == ["4.5", "+0.5", "5.2", "-0.2", "+0.7", "missed"]

    assert table_line(document, "f_high", TT).split()[-4:] == ["9.5", "+3", "-2.5", "met"]
    assert table_line(document, "duty", SS).split()[-4:] == ["45.5", "-1.5", "-0.5", "missed"]
    assert table_line(document, "ja_stretch", SS).split()[-5:] == [
        "1.1", "-0.1", "+0.05", "missed,", "stretch"]
    assert table_line(document, "duty", TT).endswith("no figure")
    assert table_line(document, "logic_bench", TT).endswith("not rerun")
    assert table_line(document, "min_pulse", TT).endswith("no bench")
    assert not [line for line in document.splitlines() if line.startswith("power ") and SS in line]

    failed = " ".join(document.split("4.1 Rows missed")[1].split("4.2 Rows")[0].split())
    assert "- f_low at %s: 5.2 GHz against at most 5" % FF in failed
    assert "- f_high at %s: 6.2 GHz" % SS in failed
    assert "missed in the nominal run as well, at 46 %" in failed
    assert "- ja_stretch at %s" % SS in failed.split("stretch rows")[1]

    absent = " ".join(document.split("4.2 Rows without")[1].split())
    assert "The spine bench did not print spine.duty_pct at %s: duty." % TT in absent
    assert "No gate bench in the configuration: min_pulse." in absent
    assert "The logic bench is not rerun" in absent
    assert "match those of the project" in document


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_nominal_run_fails(tmp_path, capsys):
    folder = make_project(tmp_path)
    (folder / "build" / "signoff" / "wire" / "spec" / "values.csv").unlink()
    status, document = run_table(folder)
    assert status == 1 and document is None
    assert "no nominal run" in capsys.readouterr().err
    assert wire_loads.main(["--config", str(folder / "signoff" / "wire.toml"), "--nominal",
                            str(folder / "none.csv"), "corners"]) == 1


def test_missing_doubled_run_fails_and_is_listed(tmp_path):
    doubled = {key: name for key, name in DOUBLED.items() if key != ("dco", SS)}
    status, document = run_table(make_project(tmp_path, doubled))
    assert status == 1
    assert "No run in %s" % (tmp_path / "build" / "wireloads" / ("dco_" + SS)) in \
        " ".join(document.split())


@pytest.mark.parametrize("name, message", [
    ("wire_garbled_value.csv", "'1.6.1' is not a number"),
    ("wire_short_line.csv", "4 cells, expected 5"),
    ("wire_single_load.csv", "expected settings wire=2"),
])
def test_garbled_doubled_run_fails(tmp_path, capsys, name, message):
    status, document = run_table(make_project(tmp_path, {**DOUBLED, ("dco", TT): name}))
    assert status == 1 and document is None
    assert message in capsys.readouterr().err


def test_doubled_run_without_figures_fails(tmp_path, capsys):
    status, document = run_table(
        make_project(tmp_path, {**DOUBLED, ("spine", SS): "wire_header_only.csv"}))
    assert status == 1
    assert "the spine bench printed no figure at %s" % SS in capsys.readouterr().err


def test_doubled_run_at_the_wrong_corner_fails(tmp_path, capsys):
    status, _ = run_table(make_project(tmp_path, {**DOUBLED, ("dco", SS): "wire_dco_ff.csv"}))
    assert status == 1
    assert "does not belong to the dco run" in capsys.readouterr().err


def test_nominal_run_of_other_blocks_fails(tmp_path, capsys):
    folder = make_project(tmp_path)
    block = folder / "blocks" / "wire_block.sp"
    block.write_text(block.read_text().replace("0.15f", "0.3f"))
    status, document = run_table(folder)
    assert status == 1
    assert "blocks/wire_block.sp differ" in capsys.readouterr().err
    assert "not of this design" in " ".join(document.split())


def test_nominal_run_with_settings_fails(tmp_path, capsys):
    folder = make_project(tmp_path)
    shutil.copy(CASES / "wire_dco_tt.csv", folder / "build" / "signoff" / "wire" / "spec" /
                "values.csv")
    status, _ = run_table(folder)
    assert status == 1
    assert "expected settings none" in capsys.readouterr().err


def test_failure_line_of_a_run(tmp_path):
    folder = tmp_path / "loop_tt_0p70v_25c" / "spec" / "loop" / "tt_0p70v_25c_wire_2.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("locked = 1\nloop bench failed: hold: no edge\n")
    assert wire_loads.failure_line(tmp_path, "loop", "tt_0p70v_25c") == "loop bench failed: hold: no edge"
    assert wire_loads.failure_line(tmp_path, "loop", "ss_0p665v_125c") is None
