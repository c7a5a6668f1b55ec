# ===========================================================================
# test_logic_model.py   model case file reader of the logic bench
# ===========================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

# Band b runs at 200 - 2 b ps at fine 256 and bank 0.
HEADER = ["# hand-written model case file", "corner      tt_0p70v_25c", "ref_ps      4000",
          "divider_ps  45", "balance_ps  -2.5", "decision_ps 30", "window_ps   0.5", "noise_ps    0.59"]


def band_lines(count=64, slope=-0.01, unit=0.004):
    return ["band %d %.4f %g %g" % (band, 200 - 2 * band - 256 * slope, slope, unit)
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
    # a + b c - unit s at band 10, fine 300, bank 4: 182.56 - 3.0 - 0.016
    assert model.period(10, 300, 4) == pytest.approx(179.544, abs=1e-9)
    assert model.period(10) == pytest.approx(180.0, abs=1e-9)


def test_parameter_text_order(tmp_path):
    model = logic.read_model(write(tmp_path, HEADER + band_lines()))
    values = [float(value) for value in logic.parameter_text(model).split()]
    assert values[:6] == [4000, 45, -2.5, 30, 0.5, 0.59]
    assert len(values) == 6 + 3 * 64
    assert values[6 + 3 * 5: 6 + 3 * 6] == pytest.approx([192.56, -0.01, 0.004])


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
    (HEADER + band_lines() + ["band 5 190 -0.01 0.004"], "repeated"),
    (HEADER + band_lines()[:10] + ["band 10 x -0.01 0.004"] + band_lines()[11:], "garbled"),
    (HEADER + band_lines() + ["band 64 100 -0.01 0.004"], "out of range"),
    (HEADER + ["divider_ps 45 ps"] + band_lines(), "garbled or repeated"),
    (HEADER + ["margin_ps 3"] + band_lines(), "unknown item"),
    (HEADER + band_lines(slope=0.01), "b_ps < 0"),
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
