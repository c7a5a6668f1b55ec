# ===========================================================================
# test_limits.py   spec rows of the limits and a run's values
# ===========================================================================
import pytest

from mamspineclock.limits import InputError, Row, read_limits, read_values

TT, SS, FF = "tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"

LIMITS = """
[[corner]]
name    = "tt_0p70v_25c"
process = "tt"

[[corner]]
name    = "ss_0p665v_125c"
process = "ss"

[[corner]]
name    = "ff_0p735v_m40c"
process = "ff"

[[spec]]
name   = "f_low"
figure = "dco.f_low_ghz"
max    = 5.0
unit   = "GHz"

[[spec]]
name   = "duty"
figure = "spine.duty_pct"
max    = 53
min    = 47
unit   = "%"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 36
unit    = "mW"
corners = ["tt_0p70v_25c"]
reason  = "the specification bounds power at the typical corner"
"""

HEADER = "row,where,value,unit,netlist\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture
def limits(tmp_path):
    return read_limits(write(tmp_path, "limits.toml", LIMITS))


# ---------------------------------------------------------------------------
# Margin and limit text
# ---------------------------------------------------------------------------

def test_margin_of_min_row():
    row = Row("f_high", "dco.f_high_ghz", low=6.5, unit="GHz")
    assert row.margin(7.0) == pytest.approx(0.5)
    assert row.margin(6.0) == pytest.approx(-0.5)


def test_margin_of_max_row():
    row = Row("f_low", "dco.f_low_ghz", high=5.0, unit="GHz")
    assert row.margin(4.4) == pytest.approx(0.6)
    assert row.margin(5.3) == pytest.approx(-0.3)


@pytest.mark.parametrize("value, margin", [(47.5, 0.5), (52.8, 0.2), (46.0, -1.0), (55.0, -2.0)])
def test_margin_of_row_with_both_bounds_takes_the_nearer(value, margin):
    row = Row("duty", "spine.duty_pct", low=47, high=53, unit="%")
    assert row.margin(value) == pytest.approx(margin)


def test_bounds_read_in_either_order(limits):
    _, rows = limits
    duty = {row.name: row for row in rows}["duty"]
    assert (duty.low, duty.high) == (47.0, 53.0)
    assert duty.limit_text() == "at least 47 and at most 53"
    assert duty.limit_text(lambda value: "%g %s" % (value, duty.unit)) == "at least 47 % and at most 53 %"


def test_row_bench_and_corners(limits):
    corners, rows = limits
    assert corners == [TT, SS, FF]
    power = {row.name: row for row in rows}["power"]
    assert power.bench == "loop"
    assert power.applies(TT) and not power.applies(SS)
    assert power.reason.startswith("the specification bounds power")


# ---------------------------------------------------------------------------
# Limits that must fail
# ---------------------------------------------------------------------------

def test_missing_limits_fail(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        read_limits(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ("max    = 5.0\n", "max    = 5.0 GHz\n", "limits.toml"),
    ("max    = 5.0\n", 'max    = "5.0"\n', "row f_low has max = '5.0', not a number"),
    ('corners = ["tt_0p70v_25c"]', 'corners = ["tt_0p7v_25c"]', "names corner tt_0p7v_25c"),
    ('name   = "duty"', 'name   = "f_low"', "row f_low given twice"),
    ('figure = "spine.duty_pct"', 'figure = "duty_pct"', "needs a name and a figure"),
])
def test_garbled_limits_fail(tmp_path, old, new, message):
    assert old in LIMITS
    path = write(tmp_path, "limits.toml", LIMITS.replace(old, new, 1))
    with pytest.raises(InputError, match=message):
        read_limits(path)


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def test_values_of_a_run(tmp_path, limits):
    corners, rows = limits
    path = write(tmp_path, "values.csv", HEADER + "f_low,%s,4.5,GHz,schematic\n"
                 "f_low,%s,3.5,GHz,schematic\npower,%s,20,mW,schematic\n" % (SS, FF, TT))
    assert read_values(path, corners, rows) == {("f_low", SS): 4.5, ("f_low", FF): 3.5,
                                                ("power", TT): 20.0}


def test_values_with_settings(tmp_path, limits):
    corners, rows = limits
    path = write(tmp_path, "values.csv", HEADER + "f_low,%s wire=2.0,4.8,GHz,schematic\n" % TT)
    assert read_values(path, corners, rows, {"wire": 2.0}) == {("f_low", TT): 4.8}
    with pytest.raises(InputError, match="expected settings none"):
        read_values(path, corners, rows)


def test_missing_values_fail(tmp_path, limits):
    with pytest.raises(InputError, match="no such file"):
        read_values(tmp_path / "values.csv", *limits)


@pytest.mark.parametrize("line, message", [
    ("f_low,%s,4.6.1,GHz,schematic" % SS, "line 2: value '4.6.1' of row f_low is not a number"),
    ("f_low,%s,nan,GHz,schematic" % SS, "value of row f_low is not finite"),
    ("f_low,%s,4.6,GHz" % SS, "line 2: 4 cells, expected 5"),
    ("f_low,%s,4.6,MHz,schematic" % SS, "unit 'MHz' for row f_low"),
    ("f_mid,%s,4.6,GHz,schematic" % SS, "no row f_mid"),
    ("f_low,ss_0p7v_125c,4.6,GHz,schematic", "'ss_0p7v_125c' is not a corner"),
    ("power,%s,20,mW,schematic" % SS, "row power is not judged at %s" % SS),
    ("f_low,%s wire,4.6,GHz,schematic" % SS, "setting 'wire' is not KEY=NUMBER"),
])
def test_garbled_values_fail(tmp_path, limits, line, message):
    path = write(tmp_path, "values.csv", HEADER + line + "\n")
    with pytest.raises(InputError, match=message):
        read_values(path, *limits)


def test_unjudged_rows_left_out_only_when_asked(tmp_path, limits):
    corners, rows = limits
    path = write(tmp_path, "values.csv", HEADER + "power,%s,20,mW,schematic\n"
                 "f_low,%s,4.5,GHz,schematic\n" % (SS, SS))
    assert read_values(path, corners, rows, unjudged=True) == {("f_low", SS): 4.5}
    with pytest.raises(InputError, match="row power is not judged at %s" % SS):
        read_values(path, corners, rows)
    garbled = write(tmp_path, "garbled.csv", HEADER + "power,%s,20,MHz,schematic\n" % TT)
    with pytest.raises(InputError, match="unit 'MHz'"):
        read_values(garbled, corners, rows, unjudged=True)


def test_repeated_value_and_bad_header_fail(tmp_path, limits):
    line = "f_low,%s,4.6,GHz,schematic\n" % SS
    with pytest.raises(InputError, match="line 3: row f_low at %s given twice" % SS):
        read_values(write(tmp_path, "twice.csv", HEADER + line + line), *limits)
    with pytest.raises(InputError, match="header is not"):
        read_values(write(tmp_path, "header.csv", "row,corner,value,unit,netlist\n" + line), *limits)
