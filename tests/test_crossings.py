# ===========================================================================
# test_crossings.py   crossing table from bench logs
# ===========================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

HEADER = """* ss_0p665v_125c cscale=1.2 rscale=1.2 temp=-40.0
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp -40.0
.param vdd=0.665
.param rscale=1.2
.param cscale=1.2
"""

MODEL = {"f_low_ghz": 1.2, "f_high_ghz": 6.9, "overlap_min_pct": 48.0, "bands_in_use": 9,
         "bank_unit_ratio": 0.11, "divider_ps": 52.0, "divider_start_cycles": 15,
         "balance_ps": -5.1, "detector_history_ps": -1.1, "decision_ps": 40.0, "window_ps": 1.2,
         "refbuf_delay_ps_20ps": 19.0, "refbuf_duty_pct_20ps": 50.1, "cpu_seconds": 1500}
SPINE = {"ja_peak_regen": 1.08, "ja_peak_plain": 1.17, "duty_min_pct": 46.5,
         "duty_max_pct": 52.0, "spine_power_mw": 0.7, "cpu_seconds": 900}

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


def table_rows(text):
    """Table lines keyed by their figure name."""
    rows = {}
    for line in text.splitlines():
        for name in [item[2] for item in crossings.FIGURES] + ["conditions", "cpu"]:
            if name in line.split():
                rows[name] = line
    return rows


def test_known_answer(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", "cold", "model", MODEL)
    write_run(tmp_path / "runs", "cold", "spine", SPINE, extra="mismatch seeds 1 2 3")
    assert run_tool(tmp_path, limits, "cold") == 0
    text = capsys.readouterr().out
    rows = table_rows(text)
    assert "max 5" in rows["f_low_ghz"] and rows["f_low_ghz"].endswith("1.2")
    assert rows["duty_min_pct"].endswith("46.5 MISSED")
    assert rows["duty_max_pct"].endswith("52")
    assert rows["ja_peak_regen"].endswith("1.08 (stretch missed)")
    assert rows["ja_peak_plain"].endswith("1.17 (stretch missed)")
    assert "max 0.1" not in rows["spine_power_mw"]
    assert "ss 0.665 V -40 C RC 1.2/1.2" in rows["conditions"]
    assert rows["cpu"].endswith("25.0 + 15.0")
    assert text.splitlines()[-1] == "1 crossings, 0 bench runs failed, 1 figures missed their limit"


def test_bounds_on_both_sides(tmp_path, limits, capsys):
    low = dict(MODEL, f_low_ghz=5.2, f_high_ghz=6.4)
    write_run(tmp_path / "runs", "hot", "model", low)
    write_run(tmp_path / "runs", "hot", "spine", dict(SPINE, duty_min_pct=47.5, duty_max_pct=53.5))
    assert run_tool(tmp_path, limits, "hot") == 0
    rows = table_rows(capsys.readouterr().out)
    assert rows["f_low_ghz"].endswith("5.2 MISSED")
    assert rows["f_high_ghz"].endswith("6.4 MISSED")
    assert rows["duty_min_pct"].endswith("47.5")
    assert rows["duty_max_pct"].endswith("53.5 MISSED")


def test_failed_bench_exits_non_zero(tmp_path, limits, capsys):
    failed = {name: value for name, value in MODEL.items() if name.startswith("f_")}
    del failed["f_low_ghz"]
    write_run(tmp_path / "runs", "cold", "model", failed,
              extra="model bench failed: band 3 fine 0 prop 0: 2 edges after settling")
    write_run(tmp_path / "runs", "cold", "spine", SPINE)
    assert run_tool(tmp_path, limits, "cold") == 1
    text = capsys.readouterr().out
    assert "cold: bench model failed: band 3 fine 0 prop 0" in text
    assert table_rows(text)["divider_ps"].endswith("FAILED")


def test_log_cut_short_counts_as_failure(tmp_path, limits):
    write_run(tmp_path / "runs", "cold", "model", MODEL)
    write_run(tmp_path / "runs", "cold", "spine", {"ja_peak_regen": 1.08})
    assert run_tool(tmp_path, limits, "cold") == 1


def test_garbled_value_fails(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", "cold", "model", MODEL, extra="window_ps = 1.2.3")
    write_run(tmp_path / "runs", "cold", "spine", SPINE)
    assert run_tool(tmp_path, limits, "cold") == 2
    assert "is not a number" in capsys.readouterr().err


def test_figure_printed_twice_fails(tmp_path, limits):
    write_run(tmp_path / "runs", "cold", "model", MODEL, extra="divider_ps = 53")
    write_run(tmp_path / "runs", "cold", "spine", SPINE)
    assert run_tool(tmp_path, limits, "cold") == 2


def test_missing_figure_fails(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", "cold", "model", {k: v for k, v in MODEL.items() if k != "window_ps"})
    write_run(tmp_path / "runs", "cold", "spine", SPINE)
    assert run_tool(tmp_path, limits, "cold") == 2
    assert "printed no window_ps" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, limits, capsys):
    write_run(tmp_path / "runs", "cold", "model", MODEL)
    assert run_tool(tmp_path, limits, "cold") == 2
    assert "no run of bench spine" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, limits):
    run = write_run(tmp_path / "runs", "cold", "model", MODEL)
    write_run(tmp_path / "runs", "cold", "spine", SPINE)
    (run / "command.log").unlink()
    assert run_tool(tmp_path, limits, "cold") == 2


def test_header_without_supply_fails(tmp_path, limits, capsys):
    header = "\n".join(line for line in HEADER.splitlines() if "vdd" not in line)
    write_run(tmp_path / "runs", "cold", "model", MODEL, header=header)
    write_run(tmp_path / "runs", "cold", "spine", SPINE, header=header)
    assert run_tool(tmp_path, limits, "cold") == 2
    assert "no vdd line" in capsys.readouterr().err


def test_benches_at_different_conditions_fail(tmp_path, limits):
    write_run(tmp_path / "runs", "cold", "model", MODEL)
    write_run(tmp_path / "runs", "cold", "spine", SPINE, header=HEADER.replace("-40.0", "125"))
    assert run_tool(tmp_path, limits, "cold") == 2


def test_garbled_limits_fail(tmp_path, capsys):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nfigure = 1\n")
    write_run(tmp_path / "runs", "cold", "model", MODEL)
    write_run(tmp_path / "runs", "cold", "spine", SPINE)
    assert run_tool(tmp_path, path, "cold") == 2
