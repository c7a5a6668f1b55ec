# ===========================================================================
# test_rtl.py   loop logic lint, wrapper and loop deck checks
# ===========================================================================
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from mamspineclock import blockfit, loopdeck
from mamspineclock.spice import SimulationError
from synthetic import deck_lines

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


# ---------------------------------------------------------------------------
# RTL lint
# ---------------------------------------------------------------------------

def test_lint_clean():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME",
                             "--top-module", "pll_logic"] + SOURCES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# ---------------------------------------------------------------------------
# Fine code, integrator and preset registers
# ---------------------------------------------------------------------------

REGISTER_BENCH = """
`timescale 1ps/1fs
module register_tb;
    logic        clk = 1'b0, rst_n = 1'b0, reg_write = 1'b0;
    logic [3:0]  reg_address = 4'd6;
    logic [15:0] reg_data = 16'd0, reg_read_data;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [3:0]  prop, p, state;
    logic [21:0] integrator;
    logic        restart, en_req, regen_req, lock, cal_fail, decision, decision_valid, track;
    logic        lol_event, raised;

    pll_logic #(.CONTROL_RESET (8'd0)) dut (
        .clk (clk), .rst_n (rst_n), .fb (1'b0), .early (1'b0), .late (1'b0), .*
    );

    always #2000 clk = ~clk;

    task automatic put(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk) begin reg_write = 1'b1; reg_address = address; reg_data = data; end
        @(negedge clk) begin reg_write = 1'b0; reg_address = 4'd6; end
    endtask

    task automatic show(input string name);
        $display("%s fine=%0d", name, fine);
        $display("%s integrator=%0d", name, integrator);
        $display("%s prop=%0d", name, prop);
        for (int address = 3; address <= 5; address++) begin
            reg_address = 4'(address);
            #1 $display("%s read%0d=%0d", name, address, reg_read_data);
        end
        reg_address = 4'd6;
    endtask

    initial begin
        #4500 rst_n = 1'b1;
        show("reset");
        put(4'd3, 16'hffff);
        put(4'd4, 16'hffff);
        put(4'd5, 16'hffff);
        show("ones");
        put(4'd3, 16'd700);
        put(4'd4, 16'h1abc);
        put(4'd5, 16'h0400);
        put(4'd0, 16'h0007);
        repeat (4) @(negedge clk);
        show("preset");
        $finish;
    end
endmodule
"""


def register_run(tmp_path):
    bench = tmp_path / "register_tb.sv"
    bench.write_text(REGISTER_BENCH)
    binary = tmp_path / "register_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "register_tb", str(bench)]
                   + SOURCES, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    found = {}
    for name, key, value in re.findall(r"^(\w+) (\w+)=(\d+)$", result.stdout, re.M):
        found["%s %s" % (name, key)] = int(value)
    return found


def test_codes_and_preset_registers(tmp_path):
    found = register_run(tmp_path)
    # mid-scale: fine 512, integrator 512.0 with 12 fraction bits
    assert found["reset fine"] == 512 and found["reset integrator"] == 512 << 12
    assert (found["reset read3"], found["reset read4"], found["reset read5"]) == (512, 0, 0)
    # integer 10 bits, cell and fraction 13 bits, signed offset 11 bits
    assert (found["ones read3"], found["ones read4"], found["ones read5"]) == (0x3ff, 0x1fff, 0x7ff)
    assert (found["preset read3"], found["preset read4"], found["preset read5"]) == (700, 0x1abc,
                                                                                      0x400)
    # preset into tracking loads 700 + 0xabc / 4096 with the cell on
    assert found["preset integrator"] == (700 << 12) + 0xabc
    assert found["preset fine"] == 700 and found["preset prop"] > 0


# ---------------------------------------------------------------------------
# Wrapper and loop decks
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
    assert setup.integrator == round(code * 4096)
    assert fit.period(setup.band, setup.integrator / 4096, 5) == pytest.approx(4e-9 / 26, rel=1e-6)


def test_behavioural_dco_needs_the_fit():
    with pytest.raises(ValueError):
        loopdeck.LoopSetup(n=26)
    with pytest.raises(ValueError):
        loopdeck.LoopSetup(n=26, transistor={"dco", "divider", "bbpd"})


def test_logic_parameters_carry_presets():
    setup = loopdeck.LoopSetup(n=22, band=12, integrator=2240000, cell=1, sigma=3001,
                               fit=fitted())
    parameters = loopdeck.logic_parameters(setup)
    assert parameters == {"CONTROL_RESET": setup.control_word(), "DIVIDE_RESET": 22,
                          "BAND_RESET": 12, "INTEGRATOR_RESET": 2240000, "CELL_RESET": 1,
                          "SIGMA_RESET": 3001}
    with pytest.raises(ValueError):
        loopdeck.LoopSetup(n=22, band=12, integrator=2240000, sigma=4096, fit=fitted())
    command = loopdeck.logic_command(setup)
    assert "-Ploop_top.INTEGRATOR_RESET=2240000" in command
    assert "-Ploop_top.CELL_RESET=1" in command
    assert str(loopdeck.WRAPPER) in command


PROBE = """
module probe;
    initial #1 $display("%0d %0d %0d %0d %0d %0d", loop_top.logic_top.CONTROL_RESET,
                        loop_top.logic_top.DIVIDE_RESET, loop_top.logic_top.BAND_RESET,
                        loop_top.logic_top.INTEGRATOR_RESET, loop_top.logic_top.CELL_RESET,
                        loop_top.logic_top.SIGMA_RESET);
endmodule
"""


def test_presets_reach_the_logic(tmp_path):
    setup = loopdeck.LoopSetup(n=22, band=12, integrator=2240000, cell=1, sigma=3001,
                               fit=fitted())
    (tmp_path / "probe.sv").write_text(PROBE)
    command = loopdeck.logic_command(setup) + ["-s", "probe", "probe.sv"]
    subprocess.run(command, cwd=tmp_path, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "loop_top"], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    values = [int(value) for value in result.stdout.split()[:6]]
    assert values == list(loopdeck.logic_parameters(setup).values())


def test_wrapper_vectors_follow_the_interface():
    text = loopdeck.WRAPPER.read_text()
    assert "input  logic [4:0]  in_vector" in text
    assert "output logic [28:0] out_vector" in text
    assert "assign {clk, rst_n, fb, early, late} = in_vector;" in text
    assert ("assign out_vector = {band, fine, prop, p, restart, en_req, regen_req, lock, cal_fail};"
            in text)
    assert len(loopdeck.LOGIC_OUTPUTS) == 29
    assert loopdeck.CODE_BUS[6:16] == ["fine%d" % bit for bit in range(9, -1, -1)]
    assert loopdeck.CODE_BUS[-4:] == ["prop3", "prop2", "prop1", "prop0"]
    for name in ("CONTROL_RESET", "DIVIDE_RESET", "BAND_RESET", "INTEGRATOR_RESET",
                 "CELL_RESET", "SIGMA_RESET"):
        assert re.search(r"parameter logic .*\b%s\b" % name, text)
        assert re.search(r"\.%s\s+\(%s\)" % (name, name), text)


@pytest.mark.parametrize("blocks", [set(), {"refbuf", "bbpd"}, set(loopdeck.LOOP_BLOCKS)])
def test_decks_wire_the_logic_vectors_in_order(blocks):
    setup = loopdeck.LoopSetup(n=26, cycles=5, band=37, integrator=1920000, transistor=blocks,
                               fit=fitted())
    line = next(line for line in deck_lines(setup) if line.startswith("alogic"))
    inputs, outputs = [group.split() for group in re.findall(r"\[([^]]*)\]", line)]
    expected = [name + "_d" for name in loopdeck.LOGIC_INPUTS]
    if setup.model:
        expected[loopdeck.LOGIC_INPUTS.index("fb")] = "fb_count_d"
    assert inputs == expected
    assert outputs == [name + "_d" for name in loopdeck.LOGIC_OUTPUTS]
    dco = next(line.split() for line in deck_lines(setup) if line[:4].lower() in ("ndco", "xdco"))
    assert dco[2:22] == loopdeck.CODE_BUS


def test_decks_set_every_digital_delay():
    model = loopdeck.LoopSetup(n=26, cycles=5, fit=fitted())
    transistor = loopdeck.LoopSetup(n=26, cycles=5, band=37, integrator=1920000,
                                    transistor=set(loopdeck.LOOP_BLOCKS))
    for setup in (model, transistor):
        lines = deck_lines(setup)
        for kind in ("adc_bridge", "dac_bridge", "d_cosim"):
            line = next(line for line in lines if line.startswith(".model") and " %s " % kind in line)
            assert "1e-9" not in line and ("delay" in line or "t_rise" in line)
        assert any(re.search(r"d_cosim .*delay=\{logic_delay\}", line) for line in lines)
    assert any(" d_buffer " in line and "rise_delay=50p" in line for line in deck_lines(model))
    text = loopdeck.run_text(model)
    assert ".param bridge_delay=2e-12 code_edge=1e-11 logic_delay=1e-11" in text
    detector = next(line for line in text.splitlines() if " d_dff " in line)
    assert "clk_delay=1.8e-11" in detector and "rise_delay=2e-12" in detector
    assert "logic_delay=2e-12" in loopdeck.run_text(transistor)


def test_unknown_block_rejected():
    with pytest.raises(ValueError):
        loopdeck.LoopSetup(transistor={"pump"}, fit=fitted())


@pytest.mark.parametrize("blocks", [{"dco"}, {"refbuf", "dco", "divider", "bbpd"}, {"bbpd"}])
def test_block_set_without_a_deck_refused(blocks):
    with pytest.raises(ValueError, match=", ".join(sorted(blocks))):
        loopdeck.LoopSetup(n=26, band=37, integrator=1920000, transistor=blocks, fit=fitted())
    setup = loopdeck.LoopSetup(n=26, fit=fitted())
    setup.transistor = set(blocks)
    with pytest.raises(ValueError, match=", ".join(sorted(blocks))):
        loopdeck.deck_name(setup)


def test_missing_plain_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loopdeck, "DECKS", tmp_path / "decks")
    setup = loopdeck.LoopSetup(n=26, cycles=5, fit=fitted())
    with pytest.raises(SimulationError, match="loop_model.sp"):
        loopdeck.deck_path(setup)
    with pytest.raises(SimulationError):
        loopdeck.simulate(tmp_path / "run", setup)
    assert not (tmp_path / "run" / "loop_top").exists()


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


HEADER = "cycle ref_ns ref_ps fb_ps offset_ps late early band fine prop integrator sigma state lock cal_fail lol raised\n"


def cycle_line(cycle, late=1, lock=0):
    return "%d %.6f 0 0 0 %d %d 40 270 6 69000 1234 8 %d 0 0 0\n" % (cycle, 4.0 * cycle, late, 1 - late, lock)


def test_cycle_log_reads_back(tmp_path):
    log = tmp_path / "cycles.txt"
    log.write_text(HEADER + cycle_line(1) + cycle_line(2, 0, 1))
    rows = loopdeck.read_cycles(log)
    assert [row["cycle"] for row in rows] == [1, 2]
    assert rows[1]["lock"] == 1 and rows[1]["late"] == 0 and rows[0]["fine"] == 270
    assert rows[0]["sigma"] == 1234 and rows[0]["integrator"] == 69000


def test_cycle_log_without_a_column_or_with_bad_flags_fails(tmp_path):
    log = tmp_path / "cycles.txt"
    log.write_text(HEADER.replace(" lock", "") + cycle_line(1).replace(" 8 0 ", " 8 "))
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(log)
    log.write_text(HEADER + cycle_line(1, lock=2))
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(log)
    log.write_text(HEADER + cycle_line(1) + cycle_line(3))
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(log)
    log.write_text(HEADER + cycle_line(1).replace("270", "x70"))
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(log)
    log.write_text(HEADER)
    with pytest.raises(SimulationError):
        loopdeck.read_cycles(log)


# ---------------------------------------------------------------------------
# Frozen pre-run and calibration
# ---------------------------------------------------------------------------

def transistor_setup(**changes):
    values = dict(n=26, band=40, integrator=270 * 4096 + 2048, transistor=set(loopdeck.LOOP_BLOCKS),
                  fit=fitted(), lsb_hz=1.3e6, prop_step_lsb=0.6, phase_error_ps=0.0, cycles=40)
    values.update(changes)
    return loopdeck.LoopSetup(**values)


def test_frozen_setup_holds_the_loop():
    frozen = loopdeck.frozen_setup(transistor_setup(), 2)
    assert frozen.frozen and frozen.control_word() & 1 == 0
    assert frozen.cycles == loopdeck.CALIBRATION_CYCLES
    assert frozen.integrator == 272 * 4096 + 2048 and frozen.cell == 0
    with pytest.raises(ValueError):
        loopdeck.frozen_setup(transistor_setup(integrator=1022 * 4096), 2)


def test_frozen_drift_from_the_last_rows():
    rows = [{"cycle": k, "phase_ps": (9.0 + k if k < 3 else -3.0 + 0.4 * k)} for k in range(1, 7)]
    drift, second = loopdeck.frozen_drift(rows)
    assert drift == pytest.approx(0.4)
    assert second == 11.0
    assert loopdeck.frozen_drift(rows, span=5)[0] == pytest.approx((-0.6 - 11.0) / 4)
    rows[4]["phase_ps"] = float("nan")
    with pytest.raises(SimulationError):
        loopdeck.frozen_drift(rows)
    with pytest.raises(SimulationError):
        loopdeck.frozen_drift(rows[3:])


def test_calibration_centres_the_cell_and_starts_at_balance():
    setup = transistor_setup()
    lsb_ps = 1.3e6 / (26 / 4e-9) * 4e-9 * 1e12
    advance = (1 + 15 / 26) * lsb_ps
    assert loopdeck.lsb_edge_ps(setup) == pytest.approx(lsb_ps)
    tuned = loopdeck.calibrated(setup, 2 * lsb_ps, -1.0)
    assert tuned.integrator == round((270 + 2 - 0.3) * 4096)
    assert tuned.ref_shift == pytest.approx((-1.0 - advance + 2.5) * 1e-12)
    slow = loopdeck.calibrated(setup, -lsb_ps, -1.0)
    assert slow.integrator == round((270 - 1 - 0.3) * 4096)
    assert slow.ref_shift == pytest.approx((-1.0 + 2 * advance + 2.5) * 1e-12)
    shifted = loopdeck.calibrated(transistor_setup(phase_error_ps=10.0), 0.0, -1.0)
    assert shifted.integrator == round((270 - 0.3) * 4096)
    assert shifted.ref_shift == pytest.approx((-1.0 + advance - 10.0 + 2.5) * 1e-12)


def test_transistor_run_reads_back(tmp_path):
    (tmp_path / "loop_cycles.txt").write_text(HEADER + cycle_line(1) + cycle_line(2, 0))
    (tmp_path / "loop.log").write_text("edges 1 4.0000E-09 -2.5\nedges 2 8.0001E-09 -2.1\n")
    rows = loopdeck.read_transistor_run(tmp_path)
    assert [row["phase_ps"] for row in rows] == [-2.5, -2.1]
    (tmp_path / "loop.log").write_text("edges 1 4.0000E-09 -2.5\n")
    rows = loopdeck.read_transistor_run(tmp_path)
    assert rows[0]["phase_ps"] == -2.5 and rows[1]["phase_ps"] != rows[1]["phase_ps"]
    (tmp_path / "loop.log").write_text("no edges here\n")
    with pytest.raises(SimulationError):
        loopdeck.read_transistor_run(tmp_path)
    (tmp_path / "loop.log").unlink()
    with pytest.raises(SimulationError):
        loopdeck.read_transistor_run(tmp_path)


def test_supply_power_of_a_run(tmp_path):
    (tmp_path / "supply_ma.txt").write_text("2.5\n")
    assert loopdeck.supply_power(tmp_path, 0.7) == pytest.approx(1.75e-3)
    with pytest.raises(SimulationError):
        loopdeck.supply_power(tmp_path / "none", 0.7)


def test_hold_rail_levels_from_the_netlist(tmp_path):
    netlist = tmp_path / "dco.sp"
    netlist.write_text(".subckt dco vbp band0 fine0 out tap vdd vss\n"
                       "Rht vdd vhold {7.7k*rscale}\nRhb vhold vss {4.15k*rscale}\n"
                       "Rfx0 xf0 vhold {1meg*rscale}\nRfs0 sf0 vhold 1meg\n"
                       "Rb0 xb0 band0 10k\n.ends dco\n")
    levels = dict(loopdeck.hold_rail_levels(netlist))
    assert set(levels) == {"vhold", "xf0", "sf0"}
    assert levels["vhold"] == pytest.approx(4.15 / 11.85)
    assert loopdeck.resistance("{1meg*rscale}") == pytest.approx(1e6)
    assert loopdeck.resistance("2.7k") == pytest.approx(2700)
    netlist.write_text(".subckt dco vbp out tap vdd vss\nRb0 xb0 vbp 10k\n.ends dco\n")
    assert loopdeck.hold_rail_levels(netlist) == []
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(SimulationError):
        loopdeck.hold_rail_levels(netlist)


def test_transistor_deck_starts_the_hold_rail_at_its_level():
    setup = transistor_setup(cycles=3)
    assert ".ic v(xdco.ring1)=0" in deck_lines(setup)
    lines = [line for line in loopdeck.run_text(setup).splitlines()
             if line.startswith(".ic v(xdco.")]
    assert any(line.startswith(".ic v(xdco.vhold)={0.35") for line in lines)


def test_given_frequency_offsets_add_to_the_noise():
    setup = loopdeck.LoopSetup(n=26, fit=fitted(), cycles=6, frequency_offsets=(0.0, 1e-4, -2e-4))
    values = loopdeck.noise_values(setup)
    assert list(values) == pytest.approx([0.0, 1e-4, -2e-4, 0.0, 0.0, 0.0, 0.0, 0.0])
    noisy = loopdeck.noise_values(replace(setup, noise_ps=0.59, frequency_offsets=()))
    both = loopdeck.noise_values(replace(setup, noise_ps=0.59))
    assert both - noisy == pytest.approx([0.0, 1e-4, -2e-4, 0.0, 0.0, 0.0, 0.0, 0.0])
