# ===========================================================================
# test_crossings.py   crossing table from bench logs
# ===========================================================================
import pytest

from tools import crossings

COLD = "ss_0p665v_m40c_rc1p2"
HOT = "ff_0p665v_125c_rc0p8"

HEADER = """* ss_0p665v_125c cscale=1.2 rscale=1.2 temp=-40.0
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp -40.0
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
"""

HOT_HEADER = """* ff_0p735v_m40c cscale=0.8 rscale=0.8 temp=125.0 vdd=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1
.temp 125.0
.param vdd=0.665
.param rscale=0.8
.param cscale=0.8
"""

MODEL = {"f_low_ghz": 1.2, "f_high_ghz": 6.9, "overlap_min_pct": 48.0, "bands_in_use": 9,
         "bank_unit_ratio": 0.11, "divider_ps": 52.0, "divider_start_cycles": 15,
         "balance_ps": -5.1, "detector_history_ps": -1.1, "decision_ps": 40.0, "window_ps": 1.2,
         "refbuf_delay_ps_20ps": 19.0, "refbuf_duty_pct_20ps": 50.1, "cpu_seconds": 1500}
SPINE = {"ja_peak_regen": 1.08, "ja_peak_plain": 1.17, "duty_min_pct": 46.5,
         "duty_max_pct": 52.0, "duty_line_min_pct": 47.2, "duty_line_max_pct": 50.8,
         "spine_power_mw": 0.7, "cpu_seconds": 900}

LIMITS = """
[[spec]]
name = "dco_low_end"
figure = "dco.f_low_ghz"
max = 5.0
[[spec]]
name = "dco_high_end"
figure = "dco.f_high_ghz"
min = 6.5
[[spec]]
name = "dco_band_overlap"
figure = "dco.overlap_min_pct"
min = 10
[[spec]]
name = "ja_regen"
figure = "spine.ja_peak_regen"
max = 1.15
[[spec]]
name = "ja_regen_stretch"
figure = "spine.ja_peak_regen"
max = 1.0
stretch = true
[[spec]]
name = "ja_plain"
figure = "spine.ja_peak_plain"
max = 1.15
stretch = true
[[spec]]
name = "duty_low"
figure = "spine.duty_min_pct"
min = 47
[[spec]]
name = "duty_high"
figure = "spine.duty_max_pct"
max = 53
[[spec]]
name = "power"
figure = "spine.spine_power_mw"
max = 0.1
corners = ["tt_0p70v_25c"]
"""


def write_run(root, crossing, bench, figures, extra="", header=HEADER):
    run = root / crossing / bench / "spec" / bench / "ss_0p665v_125c_temp_-40.0"
    run.mkdir(parents=True)
    (run / "header.spice").write_text(header)
    lines = ["# cpu divider_5000mhz 60.5 s"]
    lines += ["%s = %g" % (name, value) for name, value in figures.items() if name != "cpu_seconds"]
    lines.append(extra)
    if "cpu_seconds" in figures:
        lines.append("cpu_seconds = %g" % figures["cpu_seconds"])
    (run / "command.log").write_text("\n".join(lines) + "\n")
    return run


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def run_tool(tmp_path, limits, *names):
    return crossings.main(["--root", str(tmp_path / "runs"), "--limits", str(limits)] + list(names))


def table_cells(text):
    """Cells of each table row by column title, cut at the ruled line's gaps."""
    lines = text.splitlines()
    rule = lines[1]
    spans, start = [], 0
    while start < len(rule):
        end = rule.find("  ", start)
        end = len(rule) if end < 0 else end
        spans.append((start, end))
        start = end + 2
    def split(line):
        return [line[begin:end + 2].strip() for begin, end in spans]
    titles = split(lines[0])
    table = {}
    for line in lines[2:]:
        if not line.strip():
            break
        row = dict(zip(titles, split(line)))
        table[row["figure"]] = row
    return table


def test_known_answer(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    write_run(tmp_path / "runs", COLD, "spine", SPINE, extra="mismatch seeds 1 2 3")
    assert run_tool(tmp_path, limits, COLD) == 0
    text = capsys.readouterr().out
    table = table_cells(text)
    assert table["f_low_ghz"]["limit"] == "max 5"
    assert table["f_low_ghz"][COLD] == "1.2"
    assert table["duty_min_pct"][COLD] == "46.5 MISSED"
    assert table["duty_max_pct"][COLD] == "52"
    assert table["duty_line_min_pct"][COLD] == "47.2"
    assert table["ja_peak_regen"][COLD] == "1.08 (stretch missed)"
    assert table["ja_peak_regen"]["limit"] == "max 1.15, max 1 (stretch)"
    assert table["ja_peak_plain"][COLD] == "1.17 (stretch missed)"
    assert table["spine_power_mw"]["limit"] == ""
    assert table["duty_min_pct"]["worst"] == "46.5 at " + COLD
    assert table["divider_ps"]["worst"] == ""
    assert table["conditions"][COLD] == "ss 0.665 V -40 C RC 1.2/1.2"
    assert table["cpu minutes"][COLD] == "25.0 + 15.0"
    assert text.splitlines()[-1] == "1 crossings, 0 bench runs failed, 1 figures missed their limit"


def test_table_written_to_file(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    out = tmp_path / "table.txt"
    assert crossings.main(["--root", str(tmp_path / "runs"), "--limits", str(limits),
                           "--out", str(out), COLD]) == 0
    assert out.read_text() == capsys.readouterr().out


def test_bounds_on_both_sides(tmp_path, limits, capsys):
    low = dict(MODEL, f_low_ghz=5.2, f_high_ghz=6.4)
    write_run(tmp_path / "runs", HOT, "model", low, header=HOT_HEADER)
    write_run(tmp_path / "runs", HOT, "spine", dict(SPINE, duty_min_pct=47.5, duty_max_pct=53.5),
              header=HOT_HEADER)
    assert run_tool(tmp_path, limits, HOT) == 0
    table = table_cells(capsys.readouterr().out)
    assert table["f_low_ghz"][HOT] == "5.2 MISSED"
    assert table["f_high_ghz"][HOT] == "6.4 MISSED"
    assert table["duty_min_pct"][HOT] == "47.5"
    assert table["duty_max_pct"][HOT] == "53.5 MISSED"


def two_crossings(root, cold_model, cold_spine, hot_model, hot_spine):
    write_run(root, COLD, "model", dict(MODEL, **cold_model))
    write_run(root, COLD, "spine", dict(SPINE, **cold_spine))
    write_run(root, HOT, "model", dict(MODEL, **hot_model), header=HOT_HEADER)
    write_run(root, HOT, "spine", dict(SPINE, **hot_spine), header=HOT_HEADER)


@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_worst_in_both_orders(tmp_path, limits, capsys, order):
    two_crossings(tmp_path / "runs",
                  {"f_low_ghz": 1.2, "f_high_ghz": 6.9}, {"duty_min_pct": 47.8, "duty_max_pct": 53.4},
                  {"f_low_ghz": 4.4, "f_high_ghz": 20.4}, {"duty_min_pct": 45.1, "duty_max_pct": 52.5})
    assert run_tool(tmp_path, limits, *order) == 0
    table = table_cells(capsys.readouterr().out)
    assert table["f_low_ghz"]["worst"] == "4.4 at " + HOT
    assert table["f_high_ghz"]["worst"] == "6.9 at " + COLD
    assert table["duty_min_pct"]["worst"] == "45.1 at " + HOT
    assert table["duty_max_pct"]["worst"] == "53.4 at " + COLD


@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_worst_tie_in_both_orders(tmp_path, limits, capsys, order):
    two_crossings(tmp_path / "runs", {}, {"duty_min_pct": 46.0}, {}, {"duty_min_pct": 46.0})
    assert run_tool(tmp_path, limits, *order) == 0
    assert table_cells(capsys.readouterr().out)["duty_min_pct"]["worst"] == "46 at " + HOT


def test_worst_leaves_out_a_failed_run(tmp_path, limits, capsys):
    two_crossings(tmp_path / "runs", {}, {}, {}, {"duty_min_pct": 45.0})
    spine = tmp_path / "runs" / HOT / "spine" / "spec" / "spine"
    log = next(spine.iterdir()) / "command.log"
    log.write_text("ja_peak_regen = 1.01\nspine bench failed: ja_regen_6p0: ngspice exit 1\n")
    assert run_tool(tmp_path, limits, COLD, HOT) == 1
    table = table_cells(capsys.readouterr().out)
    assert table["duty_min_pct"][HOT] == "FAILED"
    assert table["duty_min_pct"]["worst"] == "46.5 at %s (1 failed)" % COLD


def test_failed_bench_exits_non_zero(tmp_path, limits, capsys):
    failed = {name: value for name, value in MODEL.items() if name.startswith("f_")}
    del failed["f_low_ghz"]
    write_run(tmp_path / "runs", COLD, "model", failed,
              extra="model bench failed: band 3 fine 0 prop 0: 2 edges after settling")
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    assert run_tool(tmp_path, limits, COLD) == 1
    text = capsys.readouterr().out
    assert COLD + ": bench model failed: band 3 fine 0 prop 0" in text
    assert table_cells(text)["divider_ps"][COLD] == "FAILED"


def test_log_cut_short_counts_as_failure(tmp_path, limits):
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    write_run(tmp_path / "runs", COLD, "spine", {"ja_peak_regen": 1.08})
    assert run_tool(tmp_path, limits, COLD) == 1


@pytest.mark.parametrize("line", ["window_ps = 1.2.3", "window_ps =", "window_ps = 1.2 ps",
                                  "window_ps = nan"])
def test_garbled_value_fails(tmp_path, limits, capsys, line):
    write_run(tmp_path / "runs", COLD, "model", MODEL, extra=line)
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    assert run_tool(tmp_path, limits, COLD) == 2
    assert "command.log line" in capsys.readouterr().err


def test_figure_printed_twice_fails(tmp_path, limits):
    write_run(tmp_path / "runs", COLD, "model", MODEL, extra="divider_ps = 53")
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    assert run_tool(tmp_path, limits, COLD) == 2


def test_missing_figure_fails(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", COLD, "model", {k: v for k, v in MODEL.items() if k != "window_ps"})
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    assert run_tool(tmp_path, limits, COLD) == 2
    assert "printed no window_ps" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    assert run_tool(tmp_path, limits, COLD) == 2
    assert "no run of bench spine" in capsys.readouterr().err


def test_two_runs_of_a_bench_fail(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    run = write_run(tmp_path / "runs", COLD, "spine", SPINE)
    (run.parent / "ss_0p665v_125c_rerun").mkdir()
    assert run_tool(tmp_path, limits, COLD) == 2
    assert "2 runs of bench spine" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, limits):
    run = write_run(tmp_path / "runs", COLD, "model", MODEL)
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    (run / "command.log").unlink()
    assert run_tool(tmp_path, limits, COLD) == 2


def test_header_without_supply_fails(tmp_path, limits, capsys):
    header = "\n".join(line for line in HEADER.splitlines() if "vdd" not in line)
    write_run(tmp_path / "runs", COLD, "model", MODEL, header=header)
    write_run(tmp_path / "runs", COLD, "spine", SPINE, header=header)
    assert run_tool(tmp_path, limits, COLD) == 2
    assert "no vdd line" in capsys.readouterr().err


def test_garbled_header_value_fails(tmp_path, limits, capsys):
    header = HEADER.replace(".temp -40.0", ".temp cold")
    write_run(tmp_path / "runs", COLD, "model", MODEL, header=header)
    write_run(tmp_path / "runs", COLD, "spine", SPINE, header=header)
    assert run_tool(tmp_path, limits, COLD) == 2
    assert "temp 'cold' is not a number" in capsys.readouterr().err


def test_benches_at_different_conditions_fail(tmp_path, limits):
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    write_run(tmp_path / "runs", COLD, "spine", SPINE, header=HEADER.replace("-40.0", "125"))
    assert run_tool(tmp_path, limits, COLD) == 2


def test_run_in_the_wrong_folder_fails(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", HOT, "model", MODEL)
    write_run(tmp_path / "runs", HOT, "spine", SPINE)
    assert run_tool(tmp_path, limits, HOT) == 2
    assert "not at the crossing's ff 0.665 V 125 C" in capsys.readouterr().err


def test_name_that_is_no_crossing_fails(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", "cold", "model", MODEL)
    write_run(tmp_path / "runs", "cold", "spine", SPINE)
    assert run_tool(tmp_path, limits, "cold") == 2
    assert "not a crossing name" in capsys.readouterr().err


def test_crossing_named_twice_fails(tmp_path, limits):
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    assert run_tool(tmp_path, limits, COLD, COLD) == 2


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nfigure = 1\n")
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    assert run_tool(tmp_path, path, COLD) == 2


def test_limit_that_is_not_a_number_fails(tmp_path, capsys):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace("min = 47", 'min = "47"'))
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    assert run_tool(tmp_path, path, COLD) == 2
    assert "duty_low has min = '47'" in capsys.readouterr().err


def test_missing_limit_row_fails(tmp_path, capsys):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace('figure = "spine.duty_max_pct"', 'figure = "spine.duty_top_pct"'))
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    assert run_tool(tmp_path, path, COLD) == 2
    assert "no row for spine.duty_max_pct" in capsys.readouterr().err


def test_missing_limits_file_fails(tmp_path):
    write_run(tmp_path / "runs", COLD, "model", MODEL)
    write_run(tmp_path / "runs", COLD, "spine", SPINE)
    assert run_tool(tmp_path, tmp_path / "absent.toml", COLD) == 2
