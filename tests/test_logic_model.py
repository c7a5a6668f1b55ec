# ===========================================================================
# test_logic_model.py   model case file reader of the logic bench
# ===========================================================================
import pytest

from benches import logic

# Band b runs at 200 - 2 b ps at fine 512 and bank 0.
HEADER = ["# hand-written model case file", "corner      tt_0p70v_25c", "ref_ps      4000",
          "divider_ps  45", "balance_ps  -2.5", "decision_ps 30", "window_ps   0.5", "noise_ps    0.59"]


def band_lines(count=64, slope=-0.005, unit=0.004):
    return ["band %d %.4f %g %g" % (band, 200 - 2 * band - 512 * slope, slope, unit)
            for band in range(count)]


def write(tmp_path, lines, name="model_tt.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_reads_timing_and_period(tmp_path):
    model = logic.read_model(write(tmp_path, HEADER + band_lines()), "tt_0p70v_25c")
    assert model.timing["divider_ps"] == 45
    assert model.timing["balance_ps"] == -2.5
    assert model.timing["noise_ps"] == 0.59
    # a + b c - unit s at band 10, fine 300, bank 4: 182.56 - 1.5 - 0.016
    assert model.period(10, 300, 4) == pytest.approx(181.044, abs=1e-9)
    assert model.period(10) == pytest.approx(180.0, abs=1e-9)


def test_parameter_text_order(tmp_path):
    model = logic.read_model(write(tmp_path, HEADER + band_lines()))
    values = [float(value) for value in logic.parameter_text(model).split()]
    assert values[:6] == [4000, 45, -2.5, 30, 0.5, 0.59]
    assert len(values) == 6 + 3 * 64
    assert values[6 + 3 * 5: 6 + 3 * 6] == pytest.approx([192.56, -0.005, 0.004])


def test_residual_offset_side_and_size(tmp_path):
    model = logic.read_model(write(tmp_path, HEADER + band_lines()))
    # N = 25 is 160 ps, the centre of band 20, and band 21 is 2 ps shorter
    offset, band = logic.residual_offset(model, 25, 0.25)
    assert band == 20
    assert offset == pytest.approx(0.5)
    offset, band = logic.residual_offset(model, 25, -0.45)
    assert offset == pytest.approx(-0.9)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lines, message", [
    (HEADER[:3] + HEADER[4:] + band_lines(), "missing divider_ps"),
    (HEADER + band_lines(63), "bands missing: 63"),
    (HEADER + band_lines() + ["band 5 190 -0.005 0.004"], "repeated"),
    (HEADER + band_lines()[:10] + ["band 10 x -0.005 0.004"] + band_lines()[11:], "garbled"),
    (HEADER + band_lines() + ["band 64 100 -0.005 0.004"], "out of range"),
    (HEADER + ["divider_ps 45 ps"] + band_lines(), "garbled or repeated"),
    (HEADER + ["margin_ps 3"] + band_lines(), "unknown item"),
    (HEADER + band_lines(slope=0.005), "b_ps < 0"),
    (HEADER + band_lines(unit=-0.004), "unit_ps > 0"),
    ([line.replace("4000", "-4000") for line in HEADER] + band_lines(), "ref_ps must be positive"),
])
def test_bad_file_fails(tmp_path, lines, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.read_model(write(tmp_path, lines))


def test_bands_in_the_wrong_order_fail(tmp_path):
    lines = band_lines()
    lines[20], lines[21] = (lines[21].replace("band 21", "band 20"),
                            lines[20].replace("band 20", "band 21"))
    with pytest.raises(logic.BenchError, match="not faster"):
        logic.read_model(write(tmp_path, HEADER + lines))


def test_wrong_corner_and_missing_file_fail(tmp_path):
    path = write(tmp_path, HEADER + band_lines())
    with pytest.raises(logic.BenchError, match="expected ss_0p665v_125c"):
        logic.read_model(path, "ss_0p665v_125c")
    with pytest.raises(logic.BenchError, match="missing model case file"):
        logic.read_model(tmp_path / "model_ff.txt")


def test_bench_fails_without_parameter_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic, "reset_test", lambda folder: 0)
    assert logic.main(["--cases", str(tmp_path / "empty")]) == 1


# ---------------------------------------------------------------------------
# Disturbances after lock
# ---------------------------------------------------------------------------

def result(**items):
    base = {"lock": 1, "error_ppm": 0.0, "cal_fail": 0, "en_unlocked": 0, "mark_drops": 0,
            "mark_relock": -1, "mark_search": 0, "mark_middle": 0, "injected": "none",
            "slips_reg": 0, "pull_ins": 0}
    base.update(items)
    return base


@pytest.mark.parametrize("items, expected", [
    ({"error_ppm": 150.0}, True), ({"error_ppm": -150.0}, True), ({"error_ppm": 99.0}, False),
    ({"error_ppm": -99.0}, False), ({"error_ppm": 150.0, "lock": 0}, False),
])
def test_false_lock_on_either_side(items, expected):
    assert logic.false_lock(result(**items)) is expected
    assert logic.locked_on_frequency(result(**items)) is (items.get("lock", 1) == 1 and not expected)


def test_back_in_lock_and_gear():
    assert logic.back_in_lock_us(result()) == 0.0
    # relock 250 cycles after the disturbance at cycle AFTER_LOCK_CYCLE
    relocked = result(mark_drops=1, mark_relock=logic.AFTER_LOCK_CYCLE + 250)
    assert logic.back_in_lock_us(relocked) == pytest.approx(1.0)
    assert logic.back_in_lock_us(result(mark_drops=1, lock=0, mark_relock=1500)) == -1.0
    assert logic.gear_after(result()) == "track"
    assert logic.gear_after(result(mark_middle=1)) == "middle"
    assert logic.gear_after(result(mark_middle=1, mark_search=1)) == "search"


def held(**items):
    base = result(mark_locked=1, mark_slips=0, mark_gate_shut=0, mark_fail=0, mark_return=300,
                  mark_raises=1, mark_peak_phase_ps=900.0, band_moves=0)
    base.update(items)
    return base


@pytest.mark.parametrize("items, passed", [
    ({}, True),
    ({"mark_return": logic.RETURN_CYCLES}, True),
    ({"mark_return": logic.RETURN_CYCLES + 1}, False),
    ({"mark_return": -1}, False),
    ({"mark_gate_shut": 1}, False),
    ({"mark_slips": 1}, False),
    ({"slips_reg": 1}, False),
    ({"mark_drops": 1, "mark_relock": 1500}, False),
    ({"mark_return": 0, "mark_raises": 0}, True),
])
def test_step_held_in_lock(items, passed):
    good, figure = logic.judge_step_held([held(**items)], [])
    assert good is passed
    assert "peak phase 900 ps" in figure


def test_large_step_may_slip_only_with_a_drop():
    assert logic.judge_step([held(mark_slips=1, mark_drops=1, mark_relock=1900)], [])[0]
    assert not logic.judge_step([held(mark_slips=1)], [])[0]
    assert not logic.judge_step([held(mark_slips=1, mark_drops=1, error_ppm=300.0)], [])[0]


@pytest.mark.parametrize("text, expected", [
    ("none", []),
    ("151456:44.2319", [(151456, 44.2319)]),
    ("100:-1.5,250:3", [(100, -1.5), (250, 3.0)]),
])
def test_moves_read_back(text, expected):
    assert logic.moves(result(moves=text)) == expected


@pytest.mark.parametrize("text", ["100", "100:x", "100:1.5,", "a:1"])
def test_garbled_moves_fail(text):
    with pytest.raises(logic.BenchError):
        logic.moves(result(moves=text))


@pytest.mark.parametrize("text, passed", [
    ("1500:44.2,90000:0.7", True),
    ("1500:44.2,90000:-4.0", True),
    ("1500:44.2,90000:4.1", False),
    ("1500:44.2,90000:-4.1", False),
    ("1500:0.2", False),
    ("1500:0.2,90000:0.1,95000:0.1", False),
])
def test_second_move_must_land_within_the_limit(text, passed):
    items = held(moves=text, step_up_reg=0x8000 | 43, step_down_reg=0)
    assert logic.judge_cross([items], [])[0] is passed


@pytest.mark.parametrize("up, down, text", [
    (0x8000 | 43, 0, "up +43, down none"),
    (0x8000 | (-35 & 0x1ff), 0x8000, "up -35, down +0"),
    (0, 0x8000 | 255, "up none, down +255"),
    (0x8000 | (-255 & 0x1ff), 0, "up -255, down none"),
])
def test_learned_corrections_decode(up, down, text):
    assert logic.learned_text(result(step_up_reg=up, step_down_reg=down)) == text


def injected_run(count):
    return logic.Run("inject", "tt", 100, [], 1, tag={"slips": count})


@pytest.mark.parametrize("text, count, passed", [
    ("1201:1:19", 1, True),
    ("1201:1:64", 1, True),
    ("1201:1:65", 1, False),
    ("1201:1:-1", 1, False),
    ("1201:0:-1", 1, False),
    ("1201:1:30,1301:0:-1,1401:1:64", 3, True),
    ("1201:1:64,1301:1:65", 2, False),
    ("1201:1:65,1301:1:64", 2, False),
    ("1201:1:30", 2, False),
])
def test_injected_slips_must_drop_lock_in_time(text, count, passed):
    good, _ = logic.judge_injected([result(injected=text)], [injected_run(count)])
    assert good is passed
    assert len(logic.injected(result(injected=text))) == text.count(",") + 1


def test_injected_slips_with_a_false_lock_fail():
    good, _ = logic.judge_injected([result(injected="1201:1:19", error_ppm=500.0)],
                                   [injected_run(1)])
    assert not good


def plan_model(tmp_path):
    return logic.read_model(write(tmp_path, HEADER + band_lines()))


def test_move_plan_known_answer(tmp_path):
    # bands 2 ps apart at 0.005 ps a code are 400 codes apart either way
    model = plan_model(tmp_path)
    moves = {band: (400, 400) for band in range(64)}
    bands, residual, spare = logic.move_plan(model, moves, 128, 64)
    assert residual == pytest.approx(0.0, abs=1e-9)
    assert spare == 1024 - 2 * 128 - 400 - 64
    # N = 20 to 26 is 200 to 153.8 ps: bands 0 to 23, one either side
    assert bands[0] == 0 and bands[-1] == 24


@pytest.mark.parametrize("changed, expected", [
    ({23: (403, 400)}, 3.0), ({23: (400, 397)}, 3.0), ({23: (401, 400), 5: (400, 396)}, 4.0),
    ({5: (400, 396), 23: (401, 400)}, 4.0), ({40: (300, 300)}, 0.0),
])
def test_move_plan_takes_the_worst_residual(tmp_path, changed, expected):
    model = plan_model(tmp_path)
    moves = {band: (400, 400) for band in range(64)}
    moves.update(changed)
    _, residual, _ = logic.move_plan(model, moves, 128, 64)
    assert residual == pytest.approx(expected, abs=1e-9)


def test_move_plan_spare_goes_negative_for_a_long_move(tmp_path):
    moves = {band: (720, 400) for band in range(64)}
    _, _, spare = logic.move_plan(plan_model(tmp_path), moves, 128, 64)
    assert spare == 1024 - 256 - 720 - 64 < 0


def test_table_moves_need_every_band(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", tmp_path)
    (tmp_path / "band_table.sv").write_text(
        "            6'd0:  begin setting = 4'd9;  counts_a_band = 8'd64;  move_up = 10'd96;  "
        "move_down = 10'd0; end\n")
    with pytest.raises(logic.BenchError, match="move columns"):
        logic.table_moves()
    monkeypatch.undo()
    moves = logic.table_moves()
    assert sorted(moves) == list(range(64))
