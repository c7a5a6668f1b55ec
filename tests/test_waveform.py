# ===========================================================================
# test_waveform.py   wrdata reader on good and faulty files
# ===========================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mamspineclock.waveform import WaveformError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

def test_reads_columns_by_name():
    data = read_wrdata(CASES / "wrdata_clock.txt", ["v(clk)", "v(out)", "i(vdd)"])
    assert set(data) == {"time", "v(clk)", "v(out)", "i(vdd)"}
    assert np.allclose(data["time"], np.arange(6) * 10e-12, rtol=0, atol=1e-20)
    assert np.allclose(data["v(clk)"], [0, 0.35, 0.7, 0.7, 0.35, 0])
    assert np.allclose(data["v(out)"], [0.7, 0.7, 0.35, 0, 0, 0.35])
    assert data["i(vdd)"][2] == pytest.approx(-40e-6)


def test_node_name_without_v_and_any_case():
    data = read_wrdata(CASES / "wrdata_clock.txt", ["CLK", "out"])
    assert data["CLK"][2] == pytest.approx(0.7)
    assert data["out"][3] == pytest.approx(0.0)


def test_ngspice_writes_the_expected_layout(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "ramp.sp").write_text(
        "wrdata layout check\n"
        "V1 a 0 PWL(0 0 100p 0.7)\n"
        "R1 a b 1k\n"
        "C1 b 0 1f\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 1p 100p\n"
        "wrdata ramp.txt v(a) v(b)\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    data = read_wrdata(tmp_path / "ramp.txt", ["a", "b"])
    assert data["time"][-1] == pytest.approx(100e-12)
    assert np.allclose(data["a"], 0.7 * data["time"] / 100e-12, atol=1e-6)
    assert np.all(data["b"] <= data["a"] + 1e-9)


# ---------------------------------------------------------------------------
# Faulty input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("wrdata_short_row.txt", "line 4: 2 fields"),
    ("wrdata_long_row.txt", "line 3: 4 fields"),
    ("wrdata_text.txt", "line 4: not a number"),
    ("wrdata_time_repeat.txt", "line 4: time"),
    ("wrdata_no_singlescale.txt", "wr_singlescale"),
    ("wrdata_header_only.txt", "1 data rows"),
])
def test_faulty_file_is_rejected(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, ["v(clk)"])


def test_repeated_time_kept_as_its_last_row():
    data = read_wrdata(CASES / "wrdata_time_repeat.txt", ["v(clk)", "v(out)"], merge_repeats=True)
    assert list(data["time"]) == [0.0, 1e-11, 3e-11]
    assert list(data["v(clk)"]) == [0.0, 0.7, 0.7]
    assert list(data["v(out)"]) == [0.7, 0.35, 0.0]


def test_time_going_back_fails_even_when_repeats_merge():
    with pytest.raises(WaveformError, match="line 4: time"):
        read_wrdata(CASES / "wrdata_time_back.txt", ["v(clk)"], merge_repeats=True)


def test_missing_file():
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(CASES / "absent.txt", ["v(clk)"])


def test_missing_column():
    with pytest.raises(WaveformError, match="no column 'v\\(in\\)'"):
        read_wrdata(CASES / "wrdata_clock.txt", ["v(clk)", "v(in)"])


def test_time_may_be_asked_for():
    data = read_wrdata(CASES / "wrdata_clock.txt", ["time"])
    assert data["time"][1] == pytest.approx(10e-12)


def test_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(path, ["v(clk)"])


def test_dc_sweep_scale():
    data = read_wrdata(CASES / "wrdata_sweep.txt", ["id"], scale="v-sweep")
    assert data["v-sweep"] == pytest.approx([0.0, 0.35, 0.7])
    assert data["id"][2] == pytest.approx(31.44581e-6)
    with pytest.raises(WaveformError, match="not time"):
        read_wrdata(CASES / "wrdata_sweep.txt", ["id"])
