# ===========================================================================
# test_rtl.py   loop logic lint and deck generator checks
# ===========================================================================
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blockfit  # noqa: E402
import loopdeck  # noqa: E402
from mamspineclock.spice import SimulationError  # noqa: E402

SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


# ---------------------------------------------------------------------------
# RTL lint
# ---------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator missing")
def test_lint_clean():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME",
                             "--top-module", "pll_logic"] + SOURCES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# ---------------------------------------------------------------------------
# Deck generator
# ---------------------------------------------------------------------------

def fitted():
    """Band b runs at 1 / (300 ps - 3 ps b - 30 fs fine)."""
    return blockfit.ModelFit(corner="tt_test", a=[(300 - 3 * band) * 1e-12 for band in range(64)],
                             b=[-30e-15] * 64, unit=[3e-15] * 64, divider=26e-12,
                             balance=-2.5e-12, decision=18e-12, window=1e-12, refbuf=11e-12,
                             refbuf_duty=50.0, start_cycles=15)


def test_preset_from_the_fit():
    fit = fitted()
    setup = loopdeck.LoopSetup(n=26, fit=fit, bank=5)
    band, code = fit.preset(26 / 4e-9, 5)
    assert setup.band == band
    assert setup.integrator == round(code * 256)
    assert fit.period(setup.band, setup.integrator / 256, 5) == pytest.approx(4e-9 / 26, rel=1e-6)


def test_behavioural_dco_needs_the_fit():
    with pytest.raises(ValueError):
        loopdeck.LoopSetup(n=26)
    with pytest.raises(ValueError):
        loopdeck.LoopSetup(n=26, transistor={"dco", "divider", "bbpd"})


def test_wrapper_carries_presets():
    setup = loopdeck.LoopSetup(n=22, band=12, integrator=70000, cell=1, fit=fitted(),
                               writes=[(10, 5, 2)])
    text = loopdeck.wrapper_text(setup)
    assert ".DIVIDE_RESET     (5'd22)" in text
    assert ".BAND_RESET       (6'd12)" in text
    assert "17'd70000" in text
    assert "10: begin reg_write <= 1'b1; reg_address <= 4'd5; reg_data <= 16'd2;" in text


def test_wrapper_vectors_follow_the_interface():
    text = loopdeck.wrapper_text(loopdeck.LoopSetup(n=26, fit=fitted()))
    assert "input  logic [4:0]  in_vector" in text
    assert "output logic [27:0] out_vector" in text
    assert "assign {clk, rst_n, fb, early, late} = in_vector;" in text
    assert ("assign out_vector = {band, fine, prop, p, restart, en_req, regen_req, lock, cal_fail};"
            in text)
    assert len(loopdeck.LOGIC_OUTPUTS) == 28
    assert loopdeck.CODE_BUS[-4:] == ["prop3", "prop2", "prop1", "prop0"]


def test_deck_sets_every_digital_delay():
    deck = loopdeck.deck_text(loopdeck.LoopSetup(n=26, cycles=5, fit=fitted()))
    assert re.search(r"d_cosim .*delay=2e-12", deck)
    for model in ("adc_bridge", "dac_bridge", "d_dff", "d_buffer"):
        line = next(line for line in deck.splitlines() if " %s " % model in line)
        assert "1e-9" not in line and ("delay" in line or "t_rise" in line)
    assert "clk_delay=1.8e-11" in deck
    mixed = loopdeck.deck_text(loopdeck.LoopSetup(n=26, cycles=5, band=37, integrator=60000,
                                                  transistor={"dco"}))
    assert "d_fdiv div_factor=26 high_cycles=4" in mixed


def test_unknown_block_rejected():
    with pytest.raises(ValueError):
        loopdeck.LoopSetup(transistor={"pump"}, fit=fitted())


def test_garbled_cycle_log_fails(tmp_path):
    log = tmp_path / "cycles.txt"
    log.write_text("cycle ref_ns offset_ps\n1 4.0\n")
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(log)
    log.write_text("cycle ref_ns offset_ps\n1 4.0 x\n")
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(log)
    log.write_text("")
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(log)
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(tmp_path / "none.txt")
