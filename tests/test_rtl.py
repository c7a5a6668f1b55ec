# ===========================================================================
# test_rtl.py   loop logic testbench and deck generator checks
# ===========================================================================
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck  # noqa: E402
from mamspineclock.spice import SimulationError  # noqa: E402

SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
TESTBENCH = str(ROOT / "tests" / "pll_logic_tb.sv")
RESULT = re.compile(r"^case (\d+): (\d+) passed, (\d+) failed$", re.MULTILINE)

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog missing")


# ---------------------------------------------------------------------------
# RTL cases in Icarus
# ---------------------------------------------------------------------------

@needs_icarus
@pytest.mark.parametrize("case, scale, expected", [
    (0, 1.0, 15),
    (1, 1.0, 3),
    (2, 0.4, 1),
])
def test_logic_case(tmp_path, case, scale, expected):
    binary = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "pll_logic_tb",
                    "-P", "pll_logic_tb.CASE=%d" % case,
                    "-P", "pll_logic_tb.TARGET_SCALE=%g" % scale,
                    TESTBENCH] + SOURCES, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            timeout=300)
    found = RESULT.findall(result.stdout)
    assert found, result.stdout
    number, passed, failed = (int(value) for value in found[-1])
    assert number == case
    assert (passed, failed) == (expected, 0), result.stdout


@pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator missing")
def test_lint_clean():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME",
                             "--top-module", "pll_logic"] + SOURCES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# ---------------------------------------------------------------------------
# Deck generator
# ---------------------------------------------------------------------------

def test_preset_for_top_of_range():
    setup = loopdeck.LoopSetup(n=26)
    assert setup.band == 37
    assert 234.6 < setup.integrator / 256 < 234.7


def test_wrapper_carries_presets():
    setup = loopdeck.LoopSetup(n=22, band=12, integrator=70000, cell=1,
                               writes=[(10, 5, 2)])
    text = loopdeck.wrapper_text(setup)
    assert ".DIVIDE_RESET     (5'd22)" in text
    assert ".BAND_RESET       (6'd12)" in text
    assert "17'd70000" in text
    assert "10: begin reg_write <= 1'b1; reg_address <= 4'd5; reg_data <= 16'd2;" in text


def test_deck_sets_every_digital_delay():
    deck = loopdeck.deck_text(loopdeck.LoopSetup(n=26, cycles=5))
    assert re.search(r"d_cosim .*delay=2e-12", deck)
    assert "d_fdiv div_factor=26 high_cycles=4" in deck
    for model in ("adc_bridge", "dac_bridge", "d_dff", "d_fdiv"):
        line = next(line for line in deck.splitlines() if " %s " % model in line)
        assert "1e-9" not in line and ("delay" in line or "t_rise" in line)


def test_unknown_block_rejected():
    with pytest.raises(ValueError):
        loopdeck.LoopSetup(transistor={"pump"})


def test_garbled_cycle_log_fails(tmp_path):
    log = tmp_path / "cycles.txt"
    log.write_text("cycle ref_ns offset_ps\n1 4.0\n")
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(log)
    log.write_text("")
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(log)
