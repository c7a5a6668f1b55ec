# ===========================================================================
# loopdeck.py   closed-loop deck and co-simulation build
# ===========================================================================
import os
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mamspineclock.spice import BLOCKS, ROOT, SimulationError, run_deck  # noqa: E402

RTL = ROOT / "rtl"
MODELS = ROOT / "models"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"

REF_PERIOD = 4e-9
CALIBRATION_CYCLES = 5
OFFSET_ADDRESS = 5
# Logic at 250 MHz, the plan's estimate until the flow gives its power
LOGIC_POWER_ESTIMATE = 0.5e-3
DCO_START = 50e-12
LOOP_BLOCKS = ("refbuf", "dco", "divider", "bbpd", "spine")
LOGIC_INPUTS = ["ref", "rst", "fb", "early", "late"]
CODE_BUS = (["band%d" % i for i in range(5, -1, -1)]
            + ["fine%d" % i for i in range(8, -1, -1)] + ["prop"])
LOGIC_OUTPUTS = (CODE_BUS + ["p%d" % i for i in range(3, -1, -1)]
                 + ["restart", "en_req", "regen_req", "lock", "cal_fail"])


# ---------------------------------------------------------------------------
# Run description
# ---------------------------------------------------------------------------

@dataclass
class DcoFit:
    f_center: float = 6.0e9
    band_step: float = 105e6
    lsb: float = 1.0e6
    prop_step: float = 0.25e6

    def band_for(self, freq):
        return min(63, max(0, round((freq - self.f_center) / self.band_step) + 32))

    def fine_for(self, freq, band):
        """Fine code, with fraction, that centres the toggling cell on freq."""
        middle = self.f_center + (band - 32) * self.band_step
        shift = (1 / middle - 1 / freq) * self.f_center ** 2
        return 256 + (shift - 0.5 * self.prop_step) / self.lsb


@dataclass
class LoopSetup:
    n: int = 26
    band: int = None
    integrator: int = None
    cell: int = 0
    preset_start: bool = True
    track: bool = True
    hold_restart: bool = True
    gate_allow: bool = True
    regen: bool = True
    phase_error_ps: float = 10.0
    cycles: int = 100
    transistor: set = field(default_factory=set)
    writes: list = field(default_factory=list)
    fit: DcoFit = field(default_factory=DcoFit)
    max_step: float = None
    reltol: float = 1e-4
    bridge_delay: float = 2e-12
    code_edge: float = 10e-12
    ref_shift: float = 0.0
    lsb_hz: float = 1.17e6
    calibrate: bool = False
    frozen: bool = False
    prop_step_lsb: float = 0.8

    def __post_init__(self):
        unknown = set(self.transistor) - set(LOOP_BLOCKS)
        if unknown:
            raise ValueError("no such loop block: %s" % ", ".join(sorted(unknown)))
        target = self.n / REF_PERIOD
        if self.band is None:
            self.band = self.fit.band_for(target)
        if self.integrator is None:
            fine = self.fit.fine_for(target, self.band)
            self.integrator = min(0x1ffff, max(0, round(fine * 256)))
        # Behavioural edges reach the logic through adc_bridge at time points,
        # so a behavioural DCO or divider keeps a finer step.
        if self.max_step is None:
            self.max_step = 1e-12 if {"dco", "divider"} <= set(self.transistor) else 0.5e-12

    @property
    def stop_time(self):
        return (self.cycles + 1) * REF_PERIOD

    def control_word(self):
        bits = [not self.frozen, self.preset_start, self.track, self.hold_restart,
                self.gate_allow, self.regen]
        return sum(1 << i for i, bit in enumerate(bits) if bit)


# ---------------------------------------------------------------------------
# Co-simulated wrapper
# ---------------------------------------------------------------------------

def wrapper_text(setup):
    writes = []
    for cycle, address, data in setup.writes:
        writes.append("            %d: begin reg_write <= 1'b1; reg_address <= 4'd%d; "
                      "reg_data <= 16'd%d; end" % (cycle, address, data & 0xffff))
    write_cases = "\n".join(writes)
    return """// ===========================================================================
// loop_top.sv   co-simulated logic with run presets
// ===========================================================================
`timescale 1ps/1fs

module loop_top (
    input  logic [4:0]  in_vector,
    output logic [24:0] out_vector
);

    logic        clk, rst_n, fb, early, late;
    logic        reg_write;
    logic [3:0]  reg_address;
    logic [15:0] reg_data;
    logic [15:0] reg_read_data;
    logic [5:0]  band;
    logic [8:0]  fine;
    logic        prop;
    logic [3:0]  p;
    logic        restart, en_req, regen_req, lock, cal_fail;
    logic        decision, decision_valid, track, lol_event;
    logic [3:0]  state;
    logic [16:0] integrator;

    assign {clk, rst_n, fb, early, late} = in_vector;
    assign out_vector = {band, fine, prop, p, restart, en_req, regen_req, lock, cal_fail};

    pll_logic #(
        .CONTROL_RESET    (6'd%(control)d),
        .DIVIDE_RESET     (5'd%(n)d),
        .BAND_RESET       (6'd%(band)d),
        .INTEGRATOR_RESET (17'd%(integrator)d),
        .CELL_RESET       (1'b%(cell)d)
    ) logic_top (.*);

    // Register writes by cycle
    int cycle = 0;

    always @(posedge clk) begin
        cycle     <= cycle + 1;
        reg_write <= 1'b0;
        case (cycle)
%(writes)s
            default: ;
        endcase
    end

    // Per-cycle log
    real ref_time = 0.0;
    real fb_time = 0.0;
    int  log_file;

    initial begin
        reg_write   = 1'b0;
        reg_address = 4'd0;
        reg_data    = 16'd0;
        log_file    = $fopen("loop_cycles.txt", "w");
        $fwrite(log_file, "cycle ref_ns offset_ps late early band fine prop integrator state lock cal_fail lol\\n");
    end

    always @(posedge clk) ref_time = $realtime;
    always @(posedge fb) fb_time = $realtime;

    // The line is written 1 fs after the falling edge, so that it holds the
    // decision registered on that edge.
    always @(negedge clk) if (cycle > 0) begin
        #1;
        $fwrite(log_file, "%%0d %%.6f %%.4f %%0d %%0d %%0d %%0d %%0d %%0d %%0d %%0d %%0d %%0d\\n",
                cycle, ref_time * 1e-3, fb_time - ref_time, late, early, band, fine,
                prop, integrator, state, lock, cal_fail, lol_event);
        $fflush(log_file);
    end

endmodule
""" % dict(control=setup.control_word(), n=setup.n, band=setup.band,
           integrator=setup.integrator, cell=setup.cell, writes=write_cases)


def build(folder, setup):
    """Compile the logic and the behavioural DCO into the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_top.sv").write_text(wrapper_text(setup))
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    commands = [["iverilog", "-g2012", "-o", "loop_top", "-s", "loop_top", "loop_top.sv"]
                + sources]
    if "dco" not in setup.transistor:
        commands.append(["openvaf", str(MODELS / "dco.va"), "-o", "dco.osdi"])
    start = time.monotonic()
    for command in commands:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise SimulationError("%s failed:\n%s" % (command[0], result.stdout))
    return time.monotonic() - start


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

class Nets:
    """Analog and digital views of each loop net, with bridges on demand."""

    def __init__(self, setup):
        self.setup = setup
        self.native = {}
        self.lines = []
        self.made = set()
        self.bridge_loads = {"ref", "fb", "early", "late"}

    def produce(self, name, domain):
        self.native[name] = domain

    def want(self, name, domain):
        native = self.native[name]
        if native == domain:
            return name if domain == "a" else name + "_d"
        if (name, domain) not in self.made:
            self.made.add((name, domain))
            if domain == "d":
                self.lines.append("abridge_%s [%s] [%s_d] bridge_in" % (name, name, name))
                if name in self.bridge_loads:
                    self.lines += [
                        "Nbridgep_%s %s_gate %s vdd vdd pmos_lvt nfin=1 $ logic bridge input" % (name, name, name),
                        "Nbridgen_%s %s_gate %s 0   0   nmos_lvt nfin=1 $ matches Nbridgep" % (name, name, name),
                        "cbridge_%s %s_gate 0 {0.15f*cscale}" % (name, name)]
            else:
                # A bridge straight onto gates alone aborted with a time step
                # too small, so it drives through 1 kOhm into 2 fF of line.
                self.lines += ["abridge_%s [%s_d] [%s_source] bridge_out" % (name, name, name),
                               "rline_%s %s_source %s 1k" % (name, name, name),
                               "cline_%s %s 0 2f" % (name, name)]
        return name if domain == "a" else name + "_d"


def header_lines(corner):
    if corner is not None:
        return [".include %s" % corner.header, ".include %s" % corner.netlist]
    return [".include %s" % (KIT / "7nm_TT.pm"), ".temp 25",
            ".param vdd=0.7 rscale=1 cscale=1"]


def block_includes(setup, corner):
    """Upper levels always, leaf cells only for scratch runs."""
    names = []
    if "refbuf" in setup.transistor:
        names.append("refbuf")
    if "dco" in setup.transistor:
        names += ["bias", "dco"]
    if "divider" in setup.transistor:
        names += (["divider"] if corner is not None else ["tspc23", "divider"])
    if "bbpd" in setup.transistor:
        names.append("bbpd")
    if "spine" in setup.transistor:
        names += ["splitter", "gate", "spine_driver", "spine_line", "farend_pair", "farend_rx"]
    leaves = {"refbuf", "bias", "dco", "tspc23", "bbpd", "splitter", "gate",
              "spine_driver", "spine_line", "farend_pair", "farend_rx"}
    if corner is not None:
        names = [name for name in names if name not in leaves]
    missing = [name for name in names if not (BLOCKS / ("%s.sp" % name)).is_file()]
    if missing:
        raise SimulationError("missing blocks: %s" % ", ".join(missing))
    return [".include %s" % (BLOCKS / ("%s.sp" % name)) for name in names]


def deck_text(setup, corner=None, vdd=0.7):
    s = setup
    nets = Nets(s)
    half = vdd / 2
    body = []

    # Reference and reset
    target = s.n / REF_PERIOD
    first_edge = DCO_START + 0.25 / target
    ref_delay = (REF_PERIOD + first_edge + s.bridge_delay - 10e-12 - s.phase_error_ps * 1e-12
                 + s.ref_shift)
    body += ["* reference with real edges",
             "vref ref_src 0 pulse(0 {vdd} %.6gp 20p 20p 1.98n 4n)" % (ref_delay * 1e12),
             "rref ref_src ref_in 50",
             "vrst rst 0 pwl(0 {vdd} 10p {vdd} 15p 0 30p 0 35p {vdd})"]
    nets.produce("rst", "a")

    # refbuf
    if "refbuf" in s.transistor:
        body.append("xrefbuf ref_in ref vdd 0 refbuf")
        nets.produce("ref", "a")
    else:
        body += ["cref ref_in 0 1f",
                 "arefbuf [ref_in] [ref_d] bridge_in"]
        nets.produce("ref", "d")

    # Codes, divide ratio and restart leave the logic as digital nets
    for name in LOGIC_OUTPUTS:
        nets.produce(name, "d")

    # DCO
    code_nodes = " ".join(nets.want(name, "a") for name in CODE_BUS)
    if "dco" in s.transistor:
        body += ["xbias vdd vbp vdd 0 bias",
                 "xdco vbp %s out tap vdd 0 dco" % code_nodes,
                 ".ic v(xdco.ring1)=0"]
        if "divider" not in s.transistor:
            body += ["Ndivp divck tap vdd vdd pmos_lvt nfin=6 $ divider clock gate, as in the dco bench",
                     "Ndivn divck tap 0   0   nmos_lvt nfin=6 $ matches Ndivp",
                     "cdivck divck 0 {0.15f*cscale}"]
    else:
        body += [".model dco_model dco f_center=%g band_step=%g lsb=%g prop_step=%g phase0=0.75 t_start=%g"
                 % (s.fit.f_center, s.fit.band_step, s.fit.lsb, s.fit.prop_step, DCO_START),
                 "Ndco vbp %s out tap vdd 0 dco_model" % code_nodes,
                 "rbp vbp 0 1meg"]
    nets.produce("tap", "a")
    nets.produce("out", "a")

    # Divider
    if "divider" in s.transistor:
        ratio = " ".join(nets.want("p%d" % i, "a") for i in range(3, -1, -1))
        body.append("xdivider tap %s %s fb vdd 0 divider" % (ratio, nets.want("restart", "a")))
        nets.produce("fb", "a")
    else:
        body += ["adivider %s fb_d divider_model" % nets.want("tap", "d"),
                 ".model divider_model d_fdiv div_factor=%d high_cycles=4 i_count=0 "
                 "rise_delay=%g fall_delay=%g" % (s.n, s.bridge_delay, s.bridge_delay)]
        nets.produce("fb", "d")

    # Detector
    if "bbpd" in s.transistor:
        body.append("xbbpd %s %s early late vdd 0 bbpd"
                    % (nets.want("fb", "a"), nets.want("ref", "a")))
        nets.produce("early", "a")
        nets.produce("late", "a")
    else:
        body += ["abbpd %s %s null null late_d early_d detector_model"
                 % (nets.want("ref", "d"), nets.want("fb", "d")),
                 ".model detector_model d_dff clk_delay=%g set_delay=%g reset_delay=%g "
                 "rise_delay=%g fall_delay=%g" % ((s.bridge_delay,) * 5)]
        nets.produce("early", "d")
        nets.produce("late", "d")

    # Spine path
    if "spine" in s.transistor:
        body += ["xsplitter out sp sn vdd 0 splitter",
                 "xgate sp sn %s %s gp gn regen_en vdd 0 gate"
                 % (nets.want("en_req", "a"), nets.want("regen_req", "a")),
                 "xdriver gp gn np nn vdd 0 spine_driver",
                 "xlinep np fp 0 spine_line",
                 "xlinen nn fn 0 spine_line",
                 "xpair fp fn regen_en vdd 0 farend_pair",
                 "xrxp fp tapp vdd 0 farend_rx",
                 "xrxn fn tapn vdd 0 farend_rx",
                 "ctapp tapp 0 {4f*cscale}",
                 "ctapn tapn 0 {4f*cscale}"]
    elif "dco" in s.transistor:
        body += ["Nsplp split out vdd vdd pmos_lvt nfin=4 $ splitter input, as in the dco bench",
                 "Nspln split out 0   0   nmos_lvt nfin=4 $ matches Nsplp",
                 "csplit split 0 {0.15f*cscale}"]
    else:
        body.append("cout out 0 {1f*cscale}")

    # Logic
    inputs = [nets.want(name, "d") for name in LOGIC_INPUTS]

    # A behavioural divider and detector balance with FB and REF changing in
    # the same instant, and the co-simulation then stalled at the logic's
    # inputs. FB reaches the FB counter 50 ps later, which it does not mind.
    if "divider" not in s.transistor and "bbpd" not in s.transistor:
        body += ["afbcount fb_d fb_count_d fb_count_delay",
                 ".model fb_count_delay d_buffer rise_delay=50p fall_delay=50p"]
        inputs[LOGIC_INPUTS.index("fb")] = "fb_count_d"
    inputs = " ".join(inputs)
    outputs = " ".join(name + "_d" for name in LOGIC_OUTPUTS)
    body += ["alogic [%s] [%s] logic_model" % (inputs, outputs),
             '.model logic_model d_cosim simulation="ivlng" sim_args=["loop_top"] delay=%g'
             % s.bridge_delay]

    bridges = [".model bridge_in adc_bridge in_low=%g in_high=%g rise_delay=%g fall_delay=%g"
               % (half, half, s.bridge_delay, s.bridge_delay),
               ".model bridge_out dac_bridge out_low=0 out_high=%g out_undef=%g "
               "t_rise=%g t_fall=%g" % (vdd, half, s.code_edge, s.code_edge)]

    # FB offset per cycle by interpolated crossings. A trig-targ delay keeps
    # its resolution late in the run, where an absolute edge time printed
    # with seven digits would be rounded to the picosecond.
    ref_probe = "ref" if "refbuf" in s.transistor else "ref_in"
    if "divider" in s.transistor:
        target = "v(fb) val=%g td=$&window rise=1" % half
    else:
        target = "v(tap) val=%g rise=$&fb_rise" % half
    # The TSPC divider has no operating point. It starts from zero and is
    # held in restart until the logic leaves reset.
    start = " uic" if "divider" in s.transistor else ""

    # The DCO bench and the detector swap both stopped with a time step too
    # small at the default tolerances.
    if s.transistor:
        body.append(".options reltol=%g abstol=1e-10 chgtol=1e-16" % s.reltol)

    control = [".control",
               "set num_threads=1",
               "tran 1p %g 0 %g%s" % (s.stop_time, s.max_step, start),
               "let tran_end = time[length(time)-1]",
               "print tran_end",
               "meas tran supply_current avg i(vdd) from=%g to=%g" % (2 * REF_PERIOD, s.stop_time),
               "let supply_ma = -supply_current * 1e3",
               "print supply_ma",
               "let k = 1",
               "while k <= %d" % s.cycles,
               "  meas tran ref_edge when v(%s)=%g rise=$&k" % (ref_probe, half),
               "  let window = ref_edge - %g" % (REF_PERIOD / 2),
               "  let fb_rise = 1 + %d * k" % s.n,
               "  meas tran fb_delay trig v(%s) val=%g rise=$&k targ %s"
               % (ref_probe, half, target),
               "  let offset = fb_delay * 1e12",
               '  echo "edges $&k $&ref_edge $&offset"',
               "  let k = k + 1",
               "end",
               ".endc"]
    lines = (["mamspineclock closed loop"] + header_lines(corner)
             + block_includes(s, corner)
             + ["vdd vdd 0 {vdd}"] + body + nets.lines + bridges + control + [".end"])
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Run and read back
# ---------------------------------------------------------------------------

def read_cycles(path):
    rows = []
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SimulationError("empty cycle log %s" % path)
    keys = lines[0].split()
    for line in lines[1:]:
        values = line.split()
        if len(values) != len(keys):
            raise SimulationError("garbled cycle log line: %r" % line)
        rows.append({key: float(value) for key, value in zip(keys, values)})
    return rows


def read_edges(log):
    """REF edge times (s) and FB offsets (ps) echoed by the deck."""
    edges = []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "edges":
            edges.append((float(fields[2]), float(fields[3])))
    if not edges:
        raise SimulationError("no edge times in the log")
    return edges


def simulate(folder, setup, corner=None):
    """Build, write and run one loop. Returns rows, build seconds, CPU seconds."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    build_seconds = build(folder, setup)
    vdd = corner.vdd if corner is not None else 0.7
    deck = deck_text(setup, corner, vdd)
    extra = "" if "dco" in setup.transistor else "osdi %s\n" % (folder / "dco.osdi")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures, _ = run_deck(deck, "loop", folder, setup.stop_time, extra_init=extra)
    if "supply_ma" not in figures:
        raise SimulationError("no supply current in %s" % folder)
    (folder / "supply_ma.txt").write_text("%.9g\n" % figures["supply_ma"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    rows = read_cycles(folder / "loop_cycles.txt")
    edges = read_edges((folder / "loop.log").read_text())
    for row in rows:
        ref_time = row["ref_ns"] * 1e-9
        nearest = min(edges, key=lambda edge: abs(edge[0] - ref_time))
        row["phase_ps"] = nearest[1] if abs(nearest[0] - ref_time) < 100e-12 else float("nan")
    return rows, build_seconds, cpu


def calibrate(folder, setup, corner=None):
    """Frozen pre-run that sets the integrator and the start phase.

    The pre-run holds the loop (run bit low), so the fine code is the
    integer part of the preset and the cell is off. The drift of the FB
    offset per cycle gives the frequency error in this very deck, and the
    integrator is moved so that the toggling cell centres on the target.
    The reference is then shifted by the distance of the start phase from
    the requested error. Returns the new setup and the CPU seconds.
    """
    folder = Path(folder)
    short = replace(setup, cycles=CALIBRATION_CYCLES, calibrate=False, frozen=True,
                    cell=0, writes=[])
    rows, _, cpu = simulate(folder, short, corner)
    phases = [row["phase_ps"] for row in rows[1:]]
    if len(phases) < 3 or any(phase != phase for phase in phases):
        raise SimulationError("no FB offsets in the calibration run")
    drift = (phases[-1] - phases[0]) / (len(phases) - 1)
    lsb_ps = setup.lsb_hz / (setup.n / REF_PERIOD) * REF_PERIOD * 1e12
    code = (setup.integrator >> 8) + drift / lsb_ps - setup.prop_step_lsb / 2
    start = phases[0] - drift * rows[1]["cycle"]
    tuned = replace(setup, calibrate=False,
                    integrator=min(0x1ffff, max(0, round(code * 256))),
                    ref_shift=setup.ref_shift + (start - setup.phase_error_ps
                                                 - balance_ps(setup)) * 1e-12)
    (folder / "calibration.txt").write_text(
        "drift_ps_per_cycle %.5f\nintegrator %d\nstart_ps %.4f\n"
        % (drift, tuned.integrator, start))
    return tuned, cpu, drift


def balance_ps(setup):
    """Offset at which the behavioural detector balances, as the deck measures it.

    FB passes one more bridge than REF before the flip-flop (the divider's
    own delay), so a behavioural detector balances with FB that much early.
    The transistor detector's balance is not known here, and runs that use
    it settle to it.
    """
    if "bbpd" in setup.transistor or "divider" in setup.transistor:
        return 0.0
    return -setup.bridge_delay * 1e12


def run(folder, setup, corner=None):
    """One loop run, after the frozen pre-run when setup.calibrate is set."""
    folder = Path(folder)
    cpu_total = 0.0
    if setup.calibrate:
        setup, cpu_total, _ = calibrate(folder / "calibrate", setup, corner)
    rows, build_seconds, cpu = simulate(folder / "loop", setup, corner)
    return rows, build_seconds, cpu_total + cpu, setup


def supply_power(folder, vdd):
    """Mean supply power (W) of the main run in folder."""
    path = Path(folder) / "loop" / "supply_ma.txt"
    if not path.is_file():
        raise SimulationError("missing %s" % path)
    return float(path.read_text().split()[0]) * 1e-3 * vdd
