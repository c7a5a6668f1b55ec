# ===========================================================================
# test_repeater.py   repeater spine blocks, decks and study table
# ===========================================================================
import re
from pathlib import Path

import pytest

from mamspineclock import repeater, spice
from mamspineclock import spinebench as bench
from tools import repeater_study as study

BLOCKS = Path(__file__).resolve().parent.parent / "blocks"


def corner(tmp_path, wire=1.0):
    return spice.Corner(name="tt_0p70v_25c", process="tt", vdd=0.70, temp=25.0, rscale=1.0,
                        cscale=1.0, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                        workdir=tmp_path, wire=wire)


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

def cards(name):
    text = (BLOCKS / ("%s.sp" % name)).read_text()
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def segment_sum(name, prefix):
    total = 0.0
    for line in cards(name):
        if line.startswith(prefix):
            total += float(re.search(r"\{([0-9.]+)f?\*wire", line).group(1))
    return total


def test_two_half_lines_make_one_line():
    assert segment_sum("spine_half_line", "Rseg") == pytest.approx(125.0)
    assert segment_sum("spine_half_line", "Cseg") == pytest.approx(50.0)
    assert 2 * segment_sum("spine_half_line", "Rseg") == pytest.approx(segment_sum("spine_line", "Rseg"))
    assert 2 * segment_sum("spine_half_line", "Cseg") == pytest.approx(segment_sum("spine_line", "Cseg"))


def test_repeater_devices_carry_reasons_and_local_nets_their_load():
    lines = cards("spine_repeater")
    ports = set(lines[0].split()[2:])
    devices = [line for line in lines if line[0] in "NnMm"]
    assert devices and all(line.startswith("N") for line in devices)
    assert all("$" in line and line.split("$")[1].strip() for line in devices)
    assert not any(re.search(r"\bm\s*=", line) for line in lines)
    loaded = {line.split()[1] for line in lines
              if line.startswith("C") and line.split()[3] == "{0.15f*wire*cscale}"}
    drains = {line.split()[1] for line in devices}
    assert drains - ports <= loaded
    assert {"outp", "outn"} <= loaded


def test_repeater_chains_invert_and_cross():
    devices = [line.split() for line in cards("spine_repeater") if line.startswith("N")]
    driven = {}
    for fields in devices:
        driven.setdefault(fields[1], set()).add(fields[2])

    def source(node, steps=0):
        while node not in ("midp", "midn"):
            gates = driven[node] - {"outp", "outn", "enb", "regen_en"}
            (node,) = gates
            steps += 1
        return node, steps

    assert source("outp") == ("midn", 3)
    assert source("outn") == ("midp", 3)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_paths_differ_only_in_the_line():
    single = repeater.spine_path("single", "dco", "vsr", "vsp").splitlines()
    repeated = repeater.spine_path("repeater", "dco", "vsr", "vsp").splitlines()
    assert [line for line in single if "spine_line" in line] == [
        "Xlinep   line_p   far_p    0  spine_line", "Xlinen   line_n   far_n    0  spine_line"]
    assert sum("spine_half_line" in line for line in repeated) == 4
    assert [line for line in single if "spine_line" not in line] == \
        [line for line in repeated if not re.search(r"spine_half_line|spine_repeater", line)]
    with pytest.raises(repeater.StudyError):
        repeater.spine_path("triple", "dco", "vsr", "vsp")


def before_spine(deck):
    return deck.split("\nXspl")[0]


def after_spine(deck):
    return deck.split("\nRregen")[1]


@pytest.mark.parametrize("regen", [True, False])
def test_repeater_jitter_deck_has_the_bench_source_and_window(tmp_path, regen):
    here = corner(tmp_path, wire=2.0)
    ours, stop = repeater.jitter_deck(here, 6.5e9, regen, "ja", "repeater", 0.55)
    theirs, bench_stop = bench.jitter_deck(here, 6.5e9, regen, "ja", 0.55)
    assert stop == bench_stop
    assert after_spine(ours) == after_spine(theirs)
    assert before_spine(ours).replace(repeater.includes(here, "repeater"), "") == \
        before_spine(theirs).replace(here.includes(), "")
    assert ".param wire=2" in ours
    assert "spine_repeater.sp" in ours and "spine_half_line.sp" in ours
    assert ("Rregen   vsp  regen_req" in ours) == regen


def test_duty_deck_switches_the_pairs_without_offsets(tmp_path):
    here = corner(tmp_path)
    on, stop = repeater.duty_deck(here, 49, True, "duty_on", "repeater")
    off, _ = repeater.duty_deck(here, 49, False, "duty_off", "single")
    assert "Rregen   vsup  regen_req" in on and "Rregen   0  regen_req" in off
    assert "delvtrand" not in on + off
    assert "Rcode_band0" in on and "spine_repeater" in on and "spine_repeater" not in off
    assert stop == pytest.approx(bench.whole_ps(800e-12 + 5 / 4.5e9))


# ---------------------------------------------------------------------------
# Study table
# ---------------------------------------------------------------------------

def figures(wire, offset=0.0):
    values = {}
    for index, name in enumerate(study.expected_figures()):
        values[name] = 1.0 + offset + index / 1000
    values["wire"] = wire
    values["ja_peak_repeater_regen"] = 1.104 + offset
    values["duty_repeater_regen_6p5_rx_p_pct"] = 48.07
    values["power_repeater_regen_mw"] = 1.804
    return values


def write_run(root, corner_name, wire, values=None, text=None):
    run = "%s_wire_%.1f" % (corner_name, wire) if wire != 1 else corner_name
    folder = Path(root) / ("%s_wire%d" % (corner_name, wire)) / "spec" / "spine" / run
    folder.mkdir(parents=True)
    if text is None:
        text = "".join("%s = %.6g\n" % item for item in (values or figures(wire)).items())
    (folder / "command.log").write_text(text)
    return folder / "command.log"


def all_runs(root):
    logs = {}
    for index, corner_name in enumerate(study.CORNERS):
        for wire in study.WIRES:
            logs[(corner_name, wire)] = write_run(root, corner_name, wire, figures(wire, index / 10))
    return logs


def test_log_gives_its_figures():
    text = "".join("%s = %.6g\n" % item for item in figures(2).items())
    parsed = study.parse_log(text, "log")
    assert parsed["ja_peak_repeater_regen"] == pytest.approx(1.104)
    assert parsed["power_repeater_regen_mw"] == pytest.approx(1.804)
    assert parsed["wire"] == 2


@pytest.mark.parametrize("change", [
    lambda text: text.replace("ja_peak_single_plain = ", "ja_peak_single_plain = x"),
    lambda text: text + "spine bench failed: transient stopped at 1e-09 of 6e-09 s\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("power_single_regen")),
    lambda text: text + "cpu_seconds = 12\n",
    lambda text: text.replace("cpu_seconds_probes = ", "cpu_seconds_probes = nan #"),
    lambda text: "",
])
def test_garbled_log_is_refused(change):
    text = "".join("%s = %.6g\n" % item for item in figures(1).items())
    with pytest.raises(study.InputError):
        study.parse_log(change(text), "log")


def test_table_of_six_runs(tmp_path):
    all_runs(tmp_path)
    out = tmp_path / "table.txt"
    assert study.main(["--root", str(tmp_path), "--out", str(out)]) == 0
    rows = [line.split() for line in out.read_text().splitlines()[1:25]]
    assert len(rows) == 24
    ss_doubled = [row for row in rows if row[:4] == ["ss_0p665v_125c", "2", "repeater", "on"]]
    assert len(ss_doubled) == 1
    assert ss_doubled[0][4] == "1.204"
    assert ss_doubled[0][9] == "48.07"
    assert ss_doubled[0][12] == "1.804"


def test_missing_run_fails(tmp_path):
    logs = all_runs(tmp_path)
    logs[("ff_0p735v_m40c", 2)].unlink()
    assert study.main(["--root", str(tmp_path), "--out", str(tmp_path / "table.txt")]) == 2
    assert not (tmp_path / "table.txt").exists()


def test_run_of_the_wrong_wire_fails(tmp_path):
    logs = all_runs(tmp_path)
    logs[("tt_0p70v_25c", 2)].write_text(logs[("tt_0p70v_25c", 1)].read_text())
    with pytest.raises(study.InputError):
        study.read_run(tmp_path, "tt_0p70v_25c", 2)


def test_second_run_in_a_folder_fails(tmp_path):
    all_runs(tmp_path)
    write_run(tmp_path / "extra", "ss_0p665v_125c", 1)
    extra = tmp_path / "extra" / "ss_0p665v_125c_wire1" / "spec" / "spine" / "ss_0p665v_125c"
    extra.rename(tmp_path / "ss_0p665v_125c_wire1" / "spec" / "spine" / "ss_0p665v_125c_old")
    with pytest.raises(study.InputError):
        study.read_run(tmp_path, "ss_0p665v_125c", 1)
