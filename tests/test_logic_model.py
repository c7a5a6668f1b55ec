# ===========================================================================
# test_logic_model.py   model case file reader of the logic bench
# ===========================================================================
import math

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


# ---------------------------------------------------------------------------
# Drift cases at every gain of the bank
# ---------------------------------------------------------------------------

def drift_item(run):
    cycle, cycles, period = next(item for item in run.extra if item.startswith("drift=")).split(
        "=")[1].split(":")
    return int(cycle), int(cycles), float(period)


def test_drift_cases_at_every_gain(tmp_path):
    model = plan_model(tmp_path)
    cases = logic.drift_cases({"tt": model, "ss": model, "ff": model})
    gains = logic.GAINS + logic.WIDE_GAINS
    assert {0.8, 1.25} <= set(logic.WIDE_GAINS) and {0.9, 1.0, 1.1} <= set(logic.GAINS)
    assert len(cases) == 3 * len(gains) * 2
    by_name = {case.name: case for case in cases}
    for key in ("tt", "ss", "ff"):
        seeds = [case.runs[0].seed for case in cases if case.name.startswith("drift_%s_" % key)]
        assert len(set(seeds)) == len(seeds) == len(gains) * 2
        for gain in gains:
            for direction, sign in (("faster", 1), ("slower", -1)):
                case = by_name["drift_%s_x%g_%s" % (key, gain, direction)]
                run = case.runs[0]
                # 1024 codes of 0.005 ps, scaled by the gain; faster is shorter
                cycle, cycles, period = drift_item(run)
                assert (cycle, cycles) == (logic.AFTER_LOCK_CYCLE, logic.DRIFT_CYCLES)
                assert period == pytest.approx(-sign * 1024 * 0.005 * gain)
                assert "gain=%r" % gain in run.extra
                assert "settle=%d" % logic.DRIFT_SETTLE in run.extra
                assert run.tag["gain"] == gain
                assert case.miss is (logic.drift_miss if gain in logic.WIDE_GAINS else None)
    assert drift_item(by_name["drift_ss_x1.25_faster"].runs[0])[2] == pytest.approx(-6.4)
    assert drift_item(by_name["drift_ss_x0.8_slower"].runs[0])[2] == pytest.approx(4.096)


def drift_result(**items):
    base = held(mark_raises=3, moves="30000:-91.1,74000:56.3", band_moves=2, band=15, fine=582,
                cycles=101700, settled=1, settle_cycles=0, end_lock=1, end_raised=0,
                end_error_ppm=0.0)
    base.update(items)
    return base


def drift_run(gain=0.8):
    return logic.Run("drift", "ss", 100, [], 1, tag={"gain": gain})


@pytest.mark.parametrize("items, passed", [
    ({}, True),
    ({"cycles": 101811, "settle_cycles": 111, "end_raised": 1, "end_error_ppm": 290.0}, True),
    ({"settled": 0, "settle_cycles": 4000}, False),
    ({"mark_drops": 1, "mark_slips": 1, "mark_middle": 1}, False),
    ({"mark_search": 1}, False),
    ({"error_ppm": 101.0}, False),
    ({"error_ppm": -101.0}, False),
    ({"band_moves": 0, "moves": "none"}, False),
    ({"mark_gate_shut": 1}, False),
])
def test_drift_held_and_settled(items, passed):
    good, figure = logic.judge_drift([drift_result(**items)], [drift_run()])
    assert good is passed
    assert "peak phase 900 ps" in figure


def test_drift_names_the_state_where_its_own_cycles_ended():
    _, figure = logic.judge_drift([drift_result()], [drift_run()])
    assert "landing -91.1 +56.3 codes" in figure and ", settled, +0.0 ppm" in figure
    late = drift_result(cycles=101811, settle_cycles=111, end_raised=1, end_error_ppm=290.0)
    _, figure = logic.judge_drift([late], [drift_run()])
    assert "settled after 111 more cycles (at cycle 101700 locked and raised, +290.0 ppm)" in figure
    never = drift_result(cycles=105700, settled=0, settle_cycles=4000, end_lock=0,
                         end_error_ppm=-5.0)
    _, figure = logic.judge_drift([never], [drift_run()])
    assert "unsettled after 4000 more cycles (at cycle 101700 unlocked, -5.0 ppm)" in figure


@pytest.mark.parametrize("items", [
    {"settled": None}, {"settle_cycles": "x"}, {"error_ppm": math.nan}, {"mark_drops": math.inf},
    {"cycles": "101700"},
    {"end_error_ppm": True}, {"moves": "30000:x"},
])
def test_drift_refuses_a_garbled_result(items):
    garbled = drift_result(**items)
    if items.get("settled", 0) is None:
        del garbled["settled"]
    with pytest.raises(logic.BenchError):
        logic.judge_drift([garbled], [drift_run()])
    with pytest.raises(logic.BenchError):
        logic.drift_miss([garbled], [drift_run()])


def test_drift_miss_gives_its_reason():
    missed = drift_result(mark_slips=2, mark_drops=2, mark_middle=1,
                          moves="30000:-112.4,60000:80.2")
    reason = logic.drift_miss([missed], [drift_run(1.25)])
    assert reason == ("gain x1.25, band moves landing up to 112 codes off, slips 2, drops of "
                      "lock 2, back through a pull-in, ends locked, settled, +0.0 ppm")
    reason = logic.drift_miss([drift_result(mark_search=1, mark_middle=1, lock=0,
                                            moves="30000:80.2,60000:-112.6")], [drift_run()])
    assert reason.startswith("gain x0.8, band moves landing up to 113 codes off")
    assert "back through a band search, ends unlocked" in reason


def outcome_case(name, passed, miss=None):
    run = logic.Run(name, "tt", 10, [], 1)
    return logic.Case(name, [run], lambda results, runs: (passed, "figure"), miss=miss)


def test_listed_misses_are_counted_apart(capsys):
    def reason(results, runs):
        return "reason of %s" % runs[0].name

    cases = [outcome_case("held", True, reason), outcome_case("listed", False, reason),
             outcome_case("failed", False), outcome_case("false_lock", False, reason)]
    results = {"held": result(), "listed": result(), "failed": result(),
               "false_lock": result(error_ppm=150.0)}
    failures, misses = logic.judge_cases(cases, results)
    assert failures == 2
    assert misses == [("listed", "reason of listed")]
    printed = capsys.readouterr().out.splitlines()
    assert printed[1].startswith("listed") and printed[1].split()[2] == "0"
    assert len(printed) == 4


def test_bench_cpu_adds_the_bench_and_its_children(monkeypatch):
    class Usage:
        def __init__(self, user, system):
            self.ru_utime, self.ru_stime = user, system

    usages = {logic.resource.RUSAGE_SELF: Usage(1.5, 0.25),
              logic.resource.RUSAGE_CHILDREN: Usage(12.0, 2.0)}
    monkeypatch.setattr(logic.resource, "getrusage", lambda who: usages[who])
    assert logic.bench_cpu() == pytest.approx(15.75)
    assert logic.child_cpu() == pytest.approx(14.0)
