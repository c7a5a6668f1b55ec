# ===========================================================================
# test_logic_band_table.py   band table generator
# ===========================================================================
import re

import pytest

from tools import band_table

HEADER = "band,f_mid_hz,fine_lsb_hz,band_step_hz,unit_hz,unit_edge_ps,in_use"


def rows(edge=0.05, step_share=0.03125, used=range(64), change=None, lsb="1.0e6"):
    """A table whose band b runs at 5 GHz + b x 100 MHz with a given unit edge step."""
    lines = [HEADER]
    for band in range(64):
        f_mid = 5.0e9 + band * 1.0e8
        unit_edge = edge(band) if callable(edge) else edge
        unit_hz = unit_edge * f_mid / 4000.0
        step = "" if band == 63 else "%.9e" % (step_share * f_mid)
        fields = [str(band), "%.9e" % f_mid, lsb(band) if callable(lsb) else lsb, step, "%.9e" % unit_hz, "%.9f" % unit_edge,
                  "1" if band in used else "0"]
        if change and band in change:
            fields = change[band](fields)
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


FLAT = dict.fromkeys(band_table.CORNERS, 0.45)
TT, SS, FF = band_table.CORNERS


def tables(tmp_path, texts):
    found = {}
    for corner, text in zip(band_table.CORNERS, texts):
        path = tmp_path / ("%s.csv" % corner)
        path.write_text(text)
        found[corner] = band_table.read_table(path)
    return found


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_setting_and_counts_known_answer(tmp_path):
    table = band_table.entries(tables(tmp_path, [rows()] * 3), FLAT)
    # 0.45 ps over 0.05 ps a unit is setting 9; 128 x 1/32 is 4 counts
    assert {entry["setting"] for entry in table} == {9}
    assert table[10]["counts"] == pytest.approx(4.0)
    assert table[10]["counts_fixed"] == 64
    # band 63 has no step above it and takes the one below
    assert table[63]["counts_fixed"] == round(16 * 128 * 0.03125 * (5.0e9 + 62e8) / (5.0e9 + 63e8))


def test_setting_halves_when_the_unit_doubles(tmp_path):
    table = band_table.entries(tables(tmp_path, [rows(edge=0.1)] * 3), FLAT)
    assert table[0]["setting"] == 4
    assert table[0]["worst_pct"] == pytest.approx(100 * (0.4 / 0.45 - 1) * -1)
    small = band_table.entries(tables(tmp_path, [rows(edge=0.01)] * 3), FLAT)
    assert small[0]["setting"] == 15


def test_worst_corner_sets_the_choice_in_either_order(tmp_path):
    # units of 0.05 and 0.06 ps: setting 8 leaves 11 % at worst, setting 9 leaves 20 %
    idle = rows(edge=0.05, used=())
    first = band_table.entries(tables(tmp_path, [rows(edge=0.05), rows(edge=0.06), idle]), FLAT)
    second = band_table.entries(tables(tmp_path, [rows(edge=0.06), rows(edge=0.05), idle]), FLAT)
    assert first[30]["setting"] == second[30]["setting"] == 8
    assert first[30]["worst_pct"] == pytest.approx(100 * (1 - 8 * 0.05 / 0.45))


def test_unused_corner_does_not_vote(tmp_path):
    # tt alone uses the bands: 0.37 ps over 0.05 ps is setting 7
    idle = [rows(edge=0.1, used=()), rows(edge=0.2, used=())]
    table = band_table.entries(tables(tmp_path, [rows(edge=0.05)] + idle))
    assert table[5]["setting"] == 7
    assert table[5]["target"] == band_table.TARGET_EDGE_PS[TT] == 0.37
    assert table[5]["used"] == [TT]


# ---------------------------------------------------------------------------
# Edge-step target of each band
# ---------------------------------------------------------------------------

def test_band_used_at_two_corners_takes_the_smaller_target(tmp_path):
    # 0.29 ps against units of 0.05 and 0.04 ps: setting 6 leaves 17 %, setting 7 21 %
    texts = [rows(edge=0.05), rows(used=()), rows(edge=0.04)]
    table = band_table.entries(tables(tmp_path, texts))
    assert table[20]["target"] == band_table.TARGET_EDGE_PS[FF] == 0.29
    assert table[20]["setting"] == 6
    assert table[20]["worst_pct"] == pytest.approx(100 * (1 - 6 * 0.04 / 0.29))


def test_unused_band_takes_the_nearest_target(tmp_path):
    # ff uses 7 to 26 and tt 40 to 50; band 33 lies 7 from either and takes the lower
    texts = [rows(used=range(40, 51)), rows(used=()), rows(used=range(7, 27))]
    table = band_table.entries(tables(tmp_path, texts))
    targets = [entry["target"] for entry in table]
    assert targets[:34] == [0.29] * 34
    assert targets[34:] == [0.37] * 30
    # an unused band weighs the units of every corner
    edges = [0.04, 0.05, 0.06]
    texts = [rows(edge=edge, used=range(40, 51) if edge == 0.04 else ()) for edge in edges]
    table = band_table.entries(tables(tmp_path, texts))
    assert table[10]["used"] == [] and table[10]["target"] == 0.37
    assert table[10]["setting"] == min(range(4, 16), key=lambda setting: max(
        abs(setting * edge / 0.37 - 1) for edge in edges))


def test_no_band_in_use_fails(tmp_path):
    with pytest.raises(band_table.TableError, match="no band is in use"):
        band_table.entries(tables(tmp_path, [rows(used=())] * 3))


def test_target_beyond_the_settings_is_reported(tmp_path):
    # 2 ps over 0.05 ps asks for setting 40
    targets = dict.fromkeys(band_table.CORNERS, 2.0)
    table = band_table.entries(tables(tmp_path, [rows()] * 3), targets)
    assert table[0]["setting"] == 15 and table[0]["wanted"] == 40
    text = band_table.summary(table, targets)
    assert "band 0: target 2.000 ps asks for setting 40, outside 4 to 15" in text


def test_verilog_text(tmp_path):
    found = tables(tmp_path, [rows()] * 3)
    sources = {corner: tmp_path / ("%s.csv" % corner) for corner in band_table.CORNERS}
    table = band_table.entries(found)
    text = band_table.verilog(table, sources)
    assert "band_table.sv   generated by tools/band_table.py" in text
    assert "module band_table (" in text
    assert "output logic [9:0] move_up," in text
    assert text.count("begin setting = ") == 65
    # 0.29 ps over 0.05 ps is setting 6
    assert ("6'd17: begin setting = 4'd6;  counts_a_band = 8'd64;  move_up = 10'd%d;  "
            "move_down = 10'd%d; end" % (round(up_move(6.7e9, 6.8e9, 1e6)),
                                         round(down_move(6.6e9, 6.7e9, 1e6))) in text)
    targets = re.findall(r"^\s+6'd(\d+):.*// .*\btarget (\d+\.\d{3}) ps\b", text, re.MULTILINE)
    assert [(int(band), float(value)) for band, value in targets] == [
        (band, 0.29) for band in range(64)]
    for corner in band_table.CORNERS:
        assert "%s.csv (sha256 " % corner in text


def main_arguments(tmp_path, text):
    arguments = []
    for corner in band_table.CORNERS:
        path = tmp_path / ("%s.csv" % corner)
        path.write_text(text)
        arguments.append("%s=%s" % (corner, path))
    return arguments + ["--output", str(tmp_path / "band_table.sv")]


def test_main_writes_output(tmp_path, capsys):
    assert band_table.main(main_arguments(tmp_path, rows())) == 0
    assert "endmodule" in (tmp_path / "band_table.sv").read_text()
    out = capsys.readouterr().out
    assert "ff_0p735v_m40c   target 0.290 ps  bands 64  edge step 0.300 to 0.300 ps" in out
    assert "band targets     0-63 0.290 ps" in out


def test_main_takes_a_target_of_each_corner(tmp_path, capsys):
    arguments = main_arguments(tmp_path, rows())
    assert band_table.main(arguments + ["--target", "ff_0p735v_m40c=0.45",
                                        "--target", "ss_0p665v_125c=0.40"]) == 0
    out = capsys.readouterr().out
    assert "tt_0p70v_25c     target 0.370 ps" in out
    assert "band targets     0-63 0.370 ps" in out
    assert "target 0.370 ps" in (tmp_path / "band_table.sv").read_text()
    for wrong in ("tt=0.4", "tt_0p70v_25c=fast", "tt_0p70v_25c=-0.1"):
        assert band_table.main(arguments + ["--target", wrong]) == 1
    assert "target of tt_0p70v_25c must be positive" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Band moves
# ---------------------------------------------------------------------------

def up_move(f_low, f_high, lsb):
    """Codes of a move up from code 896, periods linear in the code about code 512."""
    ratio = f_high / f_low
    return 896 - 512 - (384 * ratio ** 2 - (f_high - f_low) / lsb * ratio)


def down_move(f_low, f_high, lsb):
    """Codes of a move down from code 127, periods linear in the code about code 512."""
    ratio = f_low / f_high
    return 385 * (1 - ratio ** 2) + (f_high - f_low) / lsb * ratio


def test_move_known_answer(tmp_path):
    table = band_table.entries(tables(tmp_path, [rows()] * 3))
    # band 10 at 6.0 GHz and band 11 at 6.1 GHz, 1 MHz a code: about 100 codes
    assert table[10]["move_up"] == round(up_move(6.0e9, 6.1e9, 1e6)) == 89
    assert table[11]["move_down"] == round(down_move(6.0e9, 6.1e9, 1e6)) == 111
    assert table[63]["move_up"] == 0 and table[0]["move_down"] == 0
    # half the LSB nearly doubles the move
    fine = band_table.entries(tables(tmp_path, [rows(lsb="0.5e6")] * 3))
    assert fine[10]["move_up"] == round(up_move(6.0e9, 6.1e9, 0.5e6)) == 190


def test_move_column_comes_from_the_corners_in_use(tmp_path):
    idle = rows(lsb="2.0e6", used=())
    table = band_table.entries(tables(tmp_path, [rows(used=range(8, 16)), idle, idle]))
    assert table[10]["move_up"] == round(up_move(6.0e9, 6.1e9, 1e6))
    # a band that no corner uses takes the mean of all three
    assert table[40]["move_up"] == round((up_move(9.0e9, 9.1e9, 1e6)
                                          + 2 * up_move(9.0e9, 9.1e9, 2e6)) / 3) == 59


@pytest.mark.parametrize("order", [0, 1])
def test_move_residual_over_the_limit_fails_in_either_order(tmp_path, order):
    # 1.0 and 1.1 MHz a code at two corners that use the same bands
    texts = [rows(lsb="1.0e6"), rows(lsb="1.1e6")]
    texts = texts[::-1] if order else texts
    with pytest.raises(band_table.TableError, match="a move leaves"):
        band_table.entries(tables(tmp_path, texts + [rows(used=())]))


def test_move_landing_inside_the_other_trigger_fails(tmp_path):
    # 0.125 MHz a code makes a band about 800 codes, past 1024 - 2 x 128 - 64
    with pytest.raises(band_table.TableError, match="under the hysteresis"):
        band_table.entries(tables(tmp_path, [rows(lsb="0.125e6")] * 3))


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def replaced(column, value):
    """A table whose band 7 has one field changed."""
    def change(fields):
        fields = list(fields)
        fields[column] = value(fields[column]) if callable(value) else value
        return fields
    return rows(change={7: change})


@pytest.mark.parametrize("text, message", [
    (replaced(5, lambda text: "%.9f" % (2 * float(text))), "disagrees"),
    (replaced(3, lambda text: "-" + text), "band_step_hz must be positive"),
    (replaced(1, "4.0e9"), "disagrees"),
    (replaced(1, "fast"), "not a number"),
    (rows(change={7: lambda fields: fields[:6]}), "6 fields"),
    (replaced(3, ""), "empty below band 63"),
    (replaced(0, "6"), "repeated"),
    (rows().replace("in_use", "used"), "header"),
    ("\n".join(rows().splitlines()[:-1]) + "\n", "bands missing: 63"),
])
def test_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(band_table.TableError, match=message):
        band_table.read_table(path)


def test_missing_input_fails(tmp_path, capsys):
    with pytest.raises(band_table.TableError, match="missing band table"):
        band_table.read_table(tmp_path / "absent.csv")
    path = tmp_path / "tt.csv"
    path.write_text(rows())
    assert band_table.main(["tt_0p70v_25c=%s" % path, "--output", str(tmp_path / "out.sv")]) == 1
    assert "no band table for ss_0p665v_125c, ff_0p735v_m40c" in capsys.readouterr().err
    assert not (tmp_path / "out.sv").exists()
