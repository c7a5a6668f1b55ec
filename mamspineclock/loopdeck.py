# ===========================================================================
# loopdeck.py   closed-loop deck and co-simulation build
# ===========================================================================
import math
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from mamspineclock import blockfit, farend, measure, waveform
from mamspineclock.spice import BLOCKS, ROOT, SimulationError

RTL = ROOT / "rtl"
MODELS = ROOT / "models"
KIT = blockfit.KIT

REF_PERIOD = 4e-9
REF_EDGE = 20e-12
CALIBRATION_CYCLES = 6
DRIFT_ROWS = 3
OFFSET_ADDRESS = 5
FRACTION_BITS = 12
FINE_BITS = 10
MID_SCALE = 1 << (FINE_BITS - 1 + FRACTION_BITS)
INTEGRATOR_TOP = (1 << (FINE_BITS + FRACTION_BITS)) - 1
OFFSET_MASK = (1 << (FINE_BITS + 1)) - 1
BAND_MIDDLE = 32
LOGIC_POWER_FILE = ROOT / "flow" / "logic_power.txt"
DCO_START = 50e-12
FB_COUNT_DELAY = 50e-12
MODEL_MAX_STEP = 1e-9
# d_cosim drops an input that arrives in the same time step as an earlier
# input which changed an output, unless the step ends within its output
# delay. The REF corners bound that step to 10 ps in the behavioural loop.
MODEL_LOGIC_DELAY = 10e-12
SNAP_WINDOW = 15e-12
FAREND_WAVES = "farend.txt"
FAREND_EDGES = "farend_edges.txt"
LOOP_BLOCKS = ("refbuf", "dco", "divider", "bbpd", "spine")
LOGIC_INPUTS = ["ref", "rst", "fb", "early", "late"]
CODE_BUS = (["band%d" % i for i in range(5, -1, -1)]
            + ["fine%d" % i for i in range(FINE_BITS - 1, -1, -1)]
            + ["prop%d" % i for i in range(3, -1, -1)])
DIVIDE_BUS = ["p%d" % i for i in range(3, -1, -1)]
LOGIC_OUTPUTS = CODE_BUS + DIVIDE_BUS + ["restart", "en_req", "regen_req", "lock", "cal_fail"]
CYCLE_COLUMNS = ("cycle", "ref_ns", "late", "early", "band", "fine", "prop", "integrator",
                 "sigma", "state", "lock", "cal_fail", "lol")
FLAG_COLUMNS = ("late", "early", "lock", "cal_fail", "lol")


# ---------------------------------------------------------------------------
# Run description
# ---------------------------------------------------------------------------

@dataclass
class LoopSetup:
    n: int = 26
    band: int = None
    integrator: int = None
    cell: int = 0
    sigma: int = 0
    preset_start: bool = True
    track: bool = True
    preset_lock: bool = False
    hold_restart: bool = True
    gate_allow: bool = True
    regen: bool = True
    phase_error_ps: float = 10.0
    cycles: int = 100
    transistor: set = field(default_factory=set)
    writes: list = field(default_factory=list)
    fit: object = None
    bank: float = 0.0
    max_step: float = None
    reltol: float = 1e-4
    xspice_trtol: float = None
    bridge_delay: float = 2e-12
    code_edge: float = 10e-12
    ref_shift: float = 0.0
    lsb_hz: float = 1.17e6
    calibrate: bool = False
    frozen: bool = False
    prop_step_lsb: float = 0.8
    noise_ps: float = 0.0
    noise_seed: int = 1
    ref_start: float = None
    tone: tuple = None
    logic_delay: float = None
    frequency_offsets: tuple = ()
    # reference phase step: REF edges from ref_step_edge on come later by ref_step_ps
    ref_step_ps: float = 0.0
    ref_step_edge: int = 4
    # reference cycles that the transistor DCO runs at its preset codes
    # before the first REF edge
    pre_roll: int = 0

    def __post_init__(self):
        unknown = set(self.transistor) - set(LOOP_BLOCKS)
        if unknown:
            raise ValueError("no such loop block: %s" % ", ".join(sorted(unknown)))
        if "dco" not in self.transistor and self.fit is None:
            raise ValueError("a behavioural DCO needs the fitted model")
        if self.band is None or self.integrator is None:
            if not self.preset_start:
                self.band, self.integrator = BAND_MIDDLE, MID_SCALE
            elif self.fit is None:
                raise ValueError("a preset start needs band and integrator, or a fit")
            else:
                if self.band is None:
                    self.band = self.fit.preset(self.n / REF_PERIOD, self.bank)[0]
                if self.integrator is None:
                    code = self.fit.code(self.n / REF_PERIOD, self.band, self.bank)
                    self.integrator = min(INTEGRATOR_TOP, max(0, round(code * (1 << FRACTION_BITS))))
        if self.logic_delay is None:
            self.logic_delay = MODEL_LOGIC_DELAY if self.model else self.bridge_delay
        if self.pre_roll and "dco" not in self.transistor:
            raise ValueError("only a transistor DCO runs before the first REF edge")
        if not 0 <= self.sigma < 1 << FRACTION_BITS:
            raise ValueError("sigma-delta state %d outside %d bits" % (self.sigma, FRACTION_BITS))
        if self.tone is not None and len(self.tone) != 2:
            raise ValueError("tone is (amplitude, frequency)")
        if self.max_step is None:
            if self.model:
                self.max_step = MODEL_MAX_STEP
            elif {"dco", "divider"} <= set(self.transistor):
                self.max_step = 1e-12
            elif not {"dco", "divider"} & set(self.transistor):
                # The behavioural DCO places a time point beside each FB
                # crossing itself, and the transistor detector and buffer
                # set their own steps on their edges. 0.5, 1, 2 and 5 ps
                # gave the same phase steps to 0.001 ps in 8 cycles at tt,
                # 20 ps stopped with a time step too small before the first
                # edge, and 5 ps once stopped so at cycle 217 of a noisy
                # settling run that 2 and 4 ps completed.
                self.max_step = 2e-12
            else:
                # Behavioural edges reach the logic through adc_bridge at
                # time points, so a behavioural DCO or divider keeps a finer step.
                self.max_step = 0.5e-12

    @property
    def model(self):
        """Behavioural DCO with its own divider and a behavioural detector."""
        return not {"dco", "divider", "bbpd"} & set(self.transistor)

    @property
    def spine_switching(self):
        """Lock preset, gate allowed and the loop running: the spine switches."""
        return "spine" in self.transistor and self.preset_lock and self.gate_allow and not self.frozen

    @property
    def stop_time(self):
        return (self.cycles + 1 + self.pre_roll) * REF_PERIOD

    def control_word(self):
        # Bit 6 is the reload strobe, never part of the reset word.
        bits = [not self.frozen, self.preset_start, self.track, self.hold_restart,
                self.gate_allow, self.regen, False, self.preset_lock]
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
    output logic [28:0] out_vector
);

    logic        clk, rst_n, fb, early, late;
    logic        reg_write;
    logic [3:0]  reg_address;
    logic [15:0] reg_data;
    logic [15:0] reg_read_data;
    logic [5:0]  band;
    logic [9:0]  fine;
    logic [3:0]  prop;
    logic [3:0]  p;
    logic        restart, en_req, regen_req, lock, cal_fail;
    logic        decision, decision_valid, track, lol_event;
    logic [3:0]  state;
    logic [21:0] integrator;

    assign {clk, rst_n, fb, early, late} = in_vector;
    assign out_vector = {band, fine, prop, p, restart, en_req, regen_req, lock, cal_fail};

    pll_logic #(
        .CONTROL_RESET    (8'd%(control)d),
        .DIVIDE_RESET     (5'd%(n)d),
        .BAND_RESET       (6'd%(band)d),
        .INTEGRATOR_RESET (22'd%(integrator)d),
        .CELL_RESET       (1'b%(cell)d),
        .SIGMA_RESET      (12'd%(sigma)d)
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
        $fwrite(log_file, "cycle ref_ns ref_ps fb_ps offset_ps late early band fine prop integrator sigma state lock cal_fail lol\\n");
    end

    always @(posedge clk) ref_time = $realtime;
    always @(posedge fb) fb_time = $realtime;

    // The line is written 1 ps after the falling edge, so that it holds the
    // decision registered on that edge.
    always @(negedge clk) if (cycle > 0) begin
        #1;
        $fwrite(log_file, "%%0d %%.6f %%.4f %%.4f %%.4f %%0d %%0d %%0d %%0d %%0d %%0d %%0d %%0d %%0d %%0d %%0d\\n",
                cycle, ref_time * 1e-3, ref_time, fb_time, fb_time - ref_time, late, early, band,
                fine, prop, integrator, logic_top.loop_filter.sigma, state, lock, cal_fail,
                lol_event);
        $fflush(log_file);
    end

endmodule
""" % dict(control=setup.control_word(), n=setup.n, band=setup.band,
           integrator=setup.integrator, cell=setup.cell, sigma=setup.sigma, writes=write_cases)


# Compiled logic and DCO by their inputs, so that runs that differ only in
# their deck (a scan of start phases) compile once: {key: folder}
_BUILT = {}
_BUILT_LOCK = threading.Lock()


def build_key(setup, wrapper):
    """What the compiled files depend on: the wrapper and each source as it stands."""
    sources = sorted(RTL.glob("*.sv"))
    if "dco" not in setup.transistor:
        sources.append(MODELS / "dco.va")
    return (wrapper, "dco" in setup.transistor,
            tuple((str(path), path.stat().st_mtime_ns, path.stat().st_size) for path in sources))


def build(folder, setup):
    """Compile the logic and the behavioural DCO into the run folder.

    Files compiled before from the same inputs are copied instead.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = wrapper_text(setup)
    (folder / "loop_top.sv").write_text(wrapper)
    outputs = ["loop_top"] + ([] if "dco" in setup.transistor else ["dco.osdi"])
    key = build_key(setup, wrapper)
    start = time.monotonic()
    with _BUILT_LOCK:
        earlier = _BUILT.get(key)
    if earlier is not None and all((earlier / name).is_file() for name in outputs):
        for name in outputs:
            shutil.copy2(earlier / name, folder / name)
        return time.monotonic() - start
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    commands = [["iverilog", "-g2012", "-o", "loop_top", "-s", "loop_top", "loop_top.sv"]
                + sources]
    if "dco" not in setup.transistor:
        commands.append(["openvaf", str(MODELS / "dco.va"), "-o", "dco.osdi"])
    for command in commands:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise SimulationError("%s failed:\n%s" % (command[0], result.stdout))
    with _BUILT_LOCK:
        _BUILT[key] = folder
    return time.monotonic() - start


# ---------------------------------------------------------------------------
# Reference and noise of the behavioural loop
# ---------------------------------------------------------------------------

def first_fb_time(setup):
    """Time of the first FB crossing of a preset run on the behavioural DCO.

    The divider leaves restart before the DCO starts, so its first edge
    comes start_cycles DCO periods (less half a period, the mean of the
    phase at release) after DCO_START, plus the FB delay.
    """
    fit = setup.fit
    period = fit.period(setup.band, setup.integrator >> FRACTION_BITS, setup.bank)
    return DCO_START + (fit.start_cycles - 0.5) * period + fb_delay(setup)


def fb_delay(setup):
    """DCO edge to FB crossing of the Verilog-A divider.

    The behavioural loop takes the divider delay and the detector's balance
    point off its REF edges instead (detector_shift), so its detector
    compares crossings at zero offset.
    """
    return 0.0 if setup.model else setup.fit.divider


def detector_shift(setup):
    """How much earlier the behavioural loop's REF edges are placed."""
    return setup.fit.divider - setup.fit.balance if setup.model else 0.0


def reference_edges(setup):
    """Rising REF crossings of the deck, with the jitter tone.

    ref_start is the source's first edge, which reaches the detector one
    reference buffer delay later and is then moved by detector_shift.
    Without it the first edge is placed phase_error_ps ahead of the first
    FB edge.
    """
    if setup.ref_start is not None:
        start = setup.ref_start + setup.fit.refbuf - detector_shift(setup)
    else:
        start = first_fb_time(setup) - setup.phase_error_ps * 1e-12
    ideal = start + setup.ref_shift + np.arange(setup.cycles + 2) * REF_PERIOD + step_shift(setup)
    if setup.tone is None:
        return ideal
    amplitude, frequency = setup.tone
    return ideal + amplitude * np.sin(2 * np.pi * frequency * ideal)


def step_shift(setup, count=None):
    """Delay (s) of each REF edge from the reference phase step."""
    shift = np.zeros(setup.cycles + 2 if count is None else count)
    if setup.ref_step_ps:
        shift[setup.ref_step_edge:] = setup.ref_step_ps * 1e-12
    return shift


def source_starts(setup):
    """Start of each rising edge of the transistor decks' reference source (s).

    With the transistor DCO the first edge follows the DCO's start, as the
    deck has always placed it. With the behavioural DCO and divider, the
    first REF edge at the detector comes phase_error_ps before the first FB
    edge less the detector's balance, one reference buffer delay after the
    source's crossing.
    """
    s = setup
    if "dco" in s.transistor:
        first_edge = DCO_START + 0.25 / (s.n / REF_PERIOD)
        delay = (1 + s.pre_roll) * REF_PERIOD + first_edge + s.bridge_delay - 10e-12
    else:
        buffer = s.fit.refbuf if "refbuf" in s.transistor else 0.0
        delay = first_fb_time(s) - s.fit.balance - buffer - REF_EDGE / 2
    delay += s.ref_shift - s.phase_error_ps * 1e-12
    if delay <= 0:
        raise ValueError("first REF edge at %.3g s is too early" % delay)
    return delay + np.arange(s.cycles + 2) * REF_PERIOD + step_shift(s)


def source_lines(starts, vdd, name="vref", node="ref_src"):
    """Reference source with 20 ps edges and a 1.98 ns top, one cycle an edge."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + REF_EDGE, vdd), (start + REF_PERIOD / 2, vdd),
                   (start + REF_PERIOD / 2 + REF_EDGE, 0.0)]
    return pwl_lines(name, node, points)


def reference_source(edges, vdd, name="vref", node="ref_in"):
    """PWL source with a corner just past each rising crossing.

    The corner makes a time point 0.01 ps after the crossing, so the bridge
    event and the interpolated crossing agree to that.
    """
    half = REF_EDGE / 2
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - half, 0.0), (edge + 0.01e-12, vdd * (0.5 + 0.01e-12 / REF_EDGE)),
                   (edge + half, vdd), (edge + REF_PERIOD / 2 - half, vdd),
                   (edge + REF_PERIOD / 2 + half, 0.0)]
    if edges[0] - half <= 0:
        raise ValueError("first REF edge at %.3g s is too early" % edges[0])
    return pwl_lines(name, node, points)


def noise_values(setup):
    """Fractional frequency offset of each reference cycle.

    The seeded ring noise, plus the given offsets of the first cycles
    (frequency_offsets[k] from REF edge k - 1 to REF edge k).
    """
    count = setup.cycles + 2
    values = np.zeros(count)
    if setup.noise_ps > 0:
        generator = np.random.default_rng(setup.noise_seed)
        values = generator.normal(0.0, setup.noise_ps * 1e-12 / REF_PERIOD, count)
    offsets = np.asarray(setup.frequency_offsets, dtype=float)[:count]
    values[:len(offsets)] += offsets
    return values


def noise_source(edges, values, name="vnoise", node="noise"):
    """Piecewise-constant frequency offset that steps at each REF edge.

    values[0] holds until the first REF edge and values[k + 1] from REF edge
    k to REF edge k + 1. In lock the FB edges sit at the REF edges, so each
    FB interval carries one value whole and the phase steps of successive
    cycles are independent.
    """
    if len(values) != len(edges):
        raise ValueError("one noise value a REF edge")
    if not np.any(values):
        return ["%s %s 0 0" % (name, node)]
    half = REF_EDGE / 2
    points = [(0.0, values[0])]
    for k, edge in enumerate(edges[:-1]):
        points += [(edge - half, values[k]), (edge + half, values[k + 1])]
    return pwl_lines(name, node, points)


def pwl_lines(name, node, points):
    lines = ["%s %s 0 pwl(" % (name, node)]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join("%.6fp %.9g" % (t * 1e12, v) for t, v in points[start:start + 4]))
    lines.append("+ )")
    return lines


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

class Nets:
    """Analog and digital views of each loop net, with bridges on demand."""

    def __init__(self, lines=True):
        self.native = {}
        self.loaded = set()
        self.lines = []
        self.made = set()
        self.code_lines = lines

    def produce(self, name, domain, load=False):
        """load: a transistor block drives the net, so its bridge gets a gate load."""
        self.native[name] = domain
        if load:
            self.loaded.add(name)

    def want(self, name, domain):
        native = self.native[name]
        if native == domain:
            return name if domain == "a" else name + "_d"
        if (name, domain) not in self.made:
            self.made.add((name, domain))
            if domain == "d":
                self.lines.append("abridge_%s [%s] [%s_d] bridge_in" % (name, name, name))
                if name in self.loaded:
                    self.lines += [
                        "Nbridgep_%s %s_gate %s vdd vdd pmos_lvt nfin=1 $ logic bridge input" % (name, name, name),
                        "Nbridgen_%s %s_gate %s 0   0   nmos_lvt nfin=1 $ matches Nbridgep" % (name, name, name),
                        "cbridge_%s %s_gate 0 {0.15f*cscale}" % (name, name)]
            elif self.code_lines:
                # A bridge straight onto gates alone aborted with a time step
                # too small, so it drives through 1 kOhm into 2 fF of line.
                self.lines += ["abridge_%s [%s_d] [%s_source] bridge_out" % (name, name, name),
                               "rline_%s %s_source %s 1k" % (name, name, name),
                               "cline_%s %s 0 2f" % (name, name)]
            else:
                self.lines.append("abridge_%s [%s_d] [%s] bridge_out" % (name, name, name))
        return name if domain == "a" else name + "_d"


def header_lines(corner):
    if corner is not None:
        return corner.header_lines()
    return [".include %s" % (KIT / "7nm_TT.pm"), ".temp 25",
            ".param vdd=0.7 rscale=1 cscale=1 wire=1"]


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
    nets = Nets(lines=not s.model)
    half = vdd / 2
    body = []

    # Reference and reset
    if s.model:
        edges = reference_edges(s)
        body += ["* reference at the detector pins, less the FB delay and the balance offset"]
        body += reference_source(edges, vdd)
        body += ["* frequency noise of the ring"] + noise_source(edges, noise_values(s))
    else:
        starts = source_starts(s)
        body += ["* reference with real edges through 50 Ohm"] + source_lines(starts, vdd)
        body.append("rref ref_src ref_in 50")
        if "dco" not in s.transistor:
            # frequency noise of the ring, stepping as each REF edge reaches the detector
            buffer = s.fit.refbuf if "refbuf" in s.transistor else 0.0
            body += ["* frequency noise of the ring"]
            body += noise_source(starts + REF_EDGE / 2 + buffer, noise_values(s))
    body.append("vrst rst 0 pwl(0 {vdd} 10p {vdd} 15p 0 30p 0 35p {vdd})")
    nets.produce("rst", "a")

    # refbuf
    if "refbuf" in s.transistor:
        body.append("xrefbuf ref_in ref vdd 0 refbuf")
        nets.produce("ref", "a", load=True)
    else:
        if not s.model:
            body.append("cref ref_in 0 1f")
        body.append("arefbuf [ref_in] [ref_d] bridge_in")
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
        body += [".ic v(xdco.%s)={%.6f*vdd}" % item for item in hold_rail_levels()]
        if "divider" not in s.transistor:
            body += ["Ndivp divck tap vdd vdd pmos_lvt nfin=6 $ divider clock gate, as in the dco bench",
                     "Ndivn divck tap 0   0   nmos_lvt nfin=6 $ matches Ndivp",
                     "cdivck divck 0 {0.15f*cscale}"]
    else:
        divided = " ".join(nets.want(name, "a") for name in DIVIDE_BUS + ["restart"])
        fb_node = "fb_model" if "divider" in s.transistor else "fb"
        edges_on = int("divider" in s.transistor or "spine" in s.transistor)
        card = s.fit.model_card("dco_model", fb_delay="%.9e" % fb_delay(s),
                                start_cycles="%.3f" % (s.fit.start_cycles - 0.5),
                                t_start="%g" % DCO_START, edges=edges_on)
        body += [card,
                 "Ndco vbp %s out tap %s %s noise vdd 0 dco_model" % (code_nodes, divided, fb_node),
                 "rbp vbp 0 1meg"]
    nets.produce("tap", "a")
    nets.produce("out", "a")

    # Divider
    if "divider" in s.transistor:
        ratio = " ".join(nets.want("p%d" % i, "a") for i in range(3, -1, -1))
        body.append("xdivider tap %s %s fb vdd 0 divider" % (ratio, nets.want("restart", "a")))
        nets.produce("fb", "a", load=True)
    elif "dco" in s.transistor:
        body += ["adivider %s fb_d divider_model" % nets.want("tap", "d"),
                 ".model divider_model d_fdiv div_factor=%d high_cycles=4 i_count=0 "
                 "rise_delay=%g fall_delay=%g" % (s.n, s.bridge_delay, s.bridge_delay)]
        nets.produce("fb", "d")
    else:
        nets.produce("fb", "a")

    # Detector
    if "bbpd" in s.transistor:
        body.append("xbbpd %s %s early late vdd 0 bbpd"
                    % (nets.want("fb", "a"), nets.want("ref", "a")))
        nets.produce("early", "a", load=True)
        nets.produce("late", "a", load=True)
    else:
        clk_delay = s.fit.decision if s.model else s.bridge_delay
        body += ["abbpd %s %s null null late_d early_d detector_model"
                 % (nets.want("ref", "d"), nets.want("fb", "d")),
                 ".model detector_model d_dff clk_delay=%g set_delay=%g reset_delay=%g "
                 "rise_delay=%g fall_delay=%g" % ((clk_delay,) + (s.bridge_delay,) * 4)]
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
                 ".model fb_count_delay d_buffer rise_delay=%g fall_delay=%g"
                 % (FB_COUNT_DELAY, FB_COUNT_DELAY)]
        inputs[LOGIC_INPUTS.index("fb")] = "fb_count_d"
    inputs = " ".join(inputs)
    outputs = " ".join(name + "_d" for name in LOGIC_OUTPUTS)
    body += ["alogic [%s] [%s] logic_model" % (inputs, outputs),
             '.model logic_model d_cosim simulation="ivlng" sim_args=["loop_top"] delay=%g'
             % s.logic_delay]

    bridges = [".model bridge_in adc_bridge in_low=%g in_high=%g rise_delay=%g fall_delay=%g"
               % (half, half, s.bridge_delay, s.bridge_delay),
               ".model bridge_out dac_bridge out_low=0 out_high=%g out_undef=%g "
               "t_rise=%g t_fall=%g" % (vdd, half, s.code_edge, s.code_edge)]

    if s.model:
        control = [".control",
                   "set num_threads=1",
                   "set wr_singlescale",
                   "set wr_vecnames",
                   "option numdgt=12",
                   "tran 10p %g 0 %g" % (s.stop_time, s.max_step),
                   "wrdata waves.txt v(ref_in) v(fb)",
                   "let tran_end = time[length(time)-1]",
                   "print tran_end",
                   ".endc"]
    else:
        control = transistor_control(s, half)
    lines = (["mamspineclock closed loop"] + header_lines(corner)
             + block_includes(s, corner)
             + ["vdd vdd 0 {vdd}"] + body + nets.lines + bridges + control + [".end"])
    return "\n".join(lines) + "\n"


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9}


def resistance(text):
    """Ohms of a resistor value such as 7.7k or {4.15k*rscale}, scale left out."""
    value = text.strip("{}").split("*")[0].lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if value.endswith(suffix):
            return float(value[:-len(suffix)]) * SUFFIX[suffix]
    return float(value)


def hold_rail_levels(path=None):
    """Nodes of the DCO's hold rail and their settled level as a share of vdd.

    The rail is a divider from vdd to vss, and the switch nodes hang on it
    through resistors. A transistor run starts with uic, and from 0 V the
    rail and its nodes take tens of nanoseconds to charge while the ring's
    frequency creeps, so the deck starts them at the divider's level. A
    DCO without such a rail gives no nodes.
    """
    text = Path(path or BLOCKS / "dco.sp").read_text()
    ports, resistors = None, []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "dco":
            ports = fields[2:]
        elif ports is not None and fields and fields[0].lower() == ".ends":
            break
        elif ports is not None and len(fields) > 3 and fields[0][0] in "Rr":
            resistors.append((fields[1], fields[2], fields[3]))
    if ports is None:
        raise SimulationError("no dco subcircuit in %s" % (path or BLOCKS / "dco.sp"))
    supply, ground = ports[-2], ports[-1]
    for node in sorted({a for a, _, _ in resistors} | {b for _, b, _ in resistors}):
        top = [value for a, b, value in resistors if {a, b} == {node, supply}]
        bottom = [value for a, b, value in resistors if {a, b} == {node, ground}]
        if len(top) == 1 and len(bottom) == 1:
            upper, lower = resistance(top[0]), resistance(bottom[0])
            level = lower / (upper + lower)
            tied = sorted({b if a == node else a for a, b, _ in resistors if node in (a, b)}
                          - {supply, ground})
            return [(node, level)] + [(other, level) for other in tied]
    return []


def transistor_control(s, half):
    """Per-cycle FB offset from interpolated crossings in ngspice.

    A trig-targ delay keeps its resolution late in the run, where an
    absolute edge time printed with seven digits would be rounded to the
    picosecond.
    """
    ref_probe = "ref" if "refbuf" in s.transistor else "ref_in"
    if "divider" in s.transistor or "dco" not in s.transistor:
        target = "v(fb) val=%g td=$&window rise=1" % half
    else:
        target = "v(tap) val=%g rise=$&fb_rise" % half
    # The TSPC divider has no operating point. It starts from zero and is
    # held in restart until the logic leaves reset.
    start = " uic" if "divider" in s.transistor else ""

    # The DCO bench and the detector swap both stopped with a time step too
    # small at the default tolerances.
    lines = []
    if s.transistor:
        lines.append(".options reltol=%g abstol=1e-10 chgtol=1e-16" % s.reltol)
    # ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices unless
    # xtrtol is set.
    trtol = [] if s.xspice_trtol is None else ["set xtrtol=%g" % s.xspice_trtol]
    return lines + [
        ".control",
        "set num_threads=1"] + trtol + [
        "tran 1p %g 0 %g%s" % (s.stop_time, s.max_step, start),
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        "meas tran supply_current avg i(vdd) from=%g to=%g" % ((2 + s.pre_roll) * REF_PERIOD,
                                                               s.stop_time),
        "let supply_ma = -supply_current * 1e3",
        "print supply_ma"] + switching_lines(s, ref_probe, half) + [
        "let k = 1",
        "while k <= %d" % s.cycles,
        "  meas tran ref_edge when v(%s)=%g rise=$&k" % (ref_probe, half),
        "  let window = ref_edge - %g" % (REF_PERIOD / 2),
        "  let fb_rise = 1 + %d * k" % s.n,
        "  meas tran fb_delay trig v(%s) val=%g rise=$&k targ %s" % (ref_probe, half, target),
        "  let offset = fb_delay * 1e12",
        '  echo "edges $&k $&ref_edge $&offset"',
        "  let k = k + 1",
        "end",
        ".endc"]


def switching_lines(s, ref_probe, half):
    """Supply current over whole REF cycles after the gate opens, and the waves.

    The window runs from the first REF edge after the true gate output
    first rises to the last REF edge of the run. The far-end waves are read
    back and removed by simulate.
    """
    if not s.spine_switching:
        return []
    return ["meas tran gate_open when v(gp)=%g rise=1" % half,
            "meas tran on_start when v(%s)=%g rise=1 td=$&gate_open" % (ref_probe, half),
            "meas tran on_stop when v(%s)=%g rise=last" % (ref_probe, half),
            "meas tran switching_current avg i(vdd) from=$&on_start to=$&on_stop",
            "let switching_ma = -switching_current * 1e3",
            "print switching_ma",
            "let switching_from_ns = on_start * 1e9",
            "let switching_to_ns = on_stop * 1e9",
            "print switching_from_ns",
            "print switching_to_ns",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            "wrdata %s %s" % (FAREND_WAVES, " ".join(farend.VECTORS))]


# ---------------------------------------------------------------------------
# Run and read back
# ---------------------------------------------------------------------------

def read_cycles(path):
    """Rows of the logic's cycle log, one a reference cycle.

    A log without the columns that the benches read, with a flag that is
    not 0 or 1, or with a cycle missing or repeated is refused.
    """
    rows = []
    path = Path(path)
    if not path.is_file():
        raise SimulationError("no cycle log %s" % path)
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError("empty cycle log %s" % path)
    keys = lines[0].split()
    missing = [key for key in CYCLE_COLUMNS if key not in keys]
    if missing:
        raise SimulationError("cycle log %s has no column %s" % (path, ", ".join(missing)))
    for line in lines[1:]:
        values = line.split()
        if len(values) != len(keys):
            raise SimulationError("garbled cycle log line: %r" % line)
        try:
            row = {key: float(value) for key, value in zip(keys, values)}
        except ValueError:
            raise SimulationError("garbled cycle log line: %r" % line) from None
        if any(row[key] not in (0.0, 1.0) for key in FLAG_COLUMNS):
            raise SimulationError("cycle log flag not 0 or 1: %r" % line)
        if rows and row["cycle"] != rows[-1]["cycle"] + 1:
            raise SimulationError("cycle log jumps from cycle %d to %d"
                                  % (rows[-1]["cycle"], row["cycle"]))
        rows.append(row)
    if not rows:
        raise SimulationError("no cycles in %s" % path)
    return rows


def logic_power(path=LOGIC_POWER_FILE):
    """The logic's power at 250 MHz (W), as the flow bench recorded it."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("no logic power file %s" % path)
    found = [line.split("=", 1)[1].strip() for line in path.read_text().splitlines()
             if line.split("=", 1)[0].strip() == "power_mw"]
    if len(found) != 1:
        raise SimulationError("%s holds no single power_mw line" % path)
    try:
        power = float(found[0]) * 1e-3
    except ValueError:
        raise SimulationError("garbled power_mw %r in %s" % (found[0], path)) from None
    if not math.isfinite(power) or power <= 0:
        raise SimulationError("power_mw %r in %s is not a positive number" % (found[0], path))
    return power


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


def pair_edges(ref, fb, limit=REF_PERIOD / 2):
    """FB crossing nearest each REF crossing: (ref time, offset) in s.

    A REF edge with no FB edge within limit gets a NaN offset.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if len(ref) == 0:
        raise SimulationError("no REF edges")
    offsets = np.full(len(ref), np.nan)
    if len(fb) > 0:
        closest = nearest(fb, ref)
        inside = np.abs(closest - ref) <= limit
        offsets[inside] = closest[inside] - ref[inside]
    return ref, offsets


def nearest(values, targets):
    """Element of the sorted array values nearest each target."""
    values = np.asarray(values, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if len(values) == 0:
        return np.full(len(targets), np.nan)
    index = np.clip(np.searchsorted(values, targets), 1, max(1, len(values) - 1))
    below = values[index - 1]
    above = values[np.minimum(index, len(values) - 1)]
    return np.where(np.abs(targets - below) <= np.abs(above - targets), below, above)


def attach_phases(rows, ref, fb, ref_delay=0.0, fb_delay=0.0):
    """Give each logged cycle its phase and the error of the logic's edge times.

    phase_ps is the FB crossing nearest the cycle's REF crossing, less that
    REF crossing. ref_error_ps and fb_error_ps are the REF and FB event
    times that the logic logged minus the nearest
    interpolated crossings, with the known digital delays taken off.

    d_cosim hands the logic an input that follows a REF edge within the
    same time step at the REF edge's time, in the right order. An FB event
    logged less than SNAP_WINDOW after REF is therefore not compared.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    paired, offsets = pair_edges(ref, fb)
    for row in rows:
        ref_time = row["ref_ns"] * 1e-9
        k = int(np.argmin(np.abs(paired - ref_time)))
        if abs(paired[k] - ref_time) < 100e-12 and np.isfinite(offsets[k]):
            row["phase_ps"] = offsets[k] * 1e12
        else:
            row["phase_ps"] = float("nan")
        row["ref_error_ps"] = row["fb_error_ps"] = float("nan")
        if "ref_ps" in row and "fb_ps" in row:
            seen_ref = row["ref_ps"] * 1e-12 - ref_delay
            row["ref_error_ps"] = (seen_ref - nearest(ref, [seen_ref])[0]) * 1e12
            if row["fb_ps"] > 0 and not 0 <= (row["fb_ps"] - row["ref_ps"]) * 1e-12 < SNAP_WINDOW:
                seen_fb = row["fb_ps"] * 1e-12 - fb_delay
                row["fb_error_ps"] = (seen_fb - nearest(fb, [seen_fb])[0]) * 1e12
    return rows


def model_crossings(folder, vdd):
    """Interpolated rising REF and FB crossings of a behavioural loop run.

    They are read from the run's waveforms once and kept in crossings.txt,
    and the waveforms, about 5 MB a run, are then removed.
    """
    folder = Path(folder)
    kept = folder / "crossings.txt"
    if kept.is_file():
        edges = {"ref": [], "fb": []}
        for number, line in enumerate(kept.read_text().splitlines(), 1):
            fields = line.split()
            if len(fields) != 2 or fields[0] not in edges:
                raise SimulationError("%s line %d: garbled" % (kept, number))
            edges[fields[0]].append(float(fields[1]))
        return np.array(edges["ref"]), np.array(edges["fb"])
    data = waveform.read_wrdata(folder / "waves.txt", ["v(ref_in)", "v(fb)"], merge_repeats=True)
    ref = measure.crossings(data["time"], data["v(ref_in)"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    kept.write_text("".join("ref %.17e\n" % edge for edge in ref)
                    + "".join("fb %.17e\n" % edge for edge in fb))
    (folder / "waves.txt").unlink()
    return ref, fb


def model_phases(folder, rows, vdd, bridge_delay):
    ref, fb = model_crossings(folder, vdd)
    # The logic sees REF through a bridge, and FB through a bridge and the
    # counter's buffer.
    return (attach_phases(rows, ref, fb, bridge_delay, bridge_delay + FB_COUNT_DELAY),
            (ref, fb))


def simulate(folder, setup, corner=None):
    """Build, write and run one loop. Returns rows, build seconds, CPU seconds.

    The CPU seconds are those of this ngspice process alone.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    build_seconds = build(folder, setup)
    vdd = corner.vdd if corner is not None else 0.7
    deck = deck_text(setup, corner, vdd)
    extra = "" if "dco" in setup.transistor else "osdi %s\n" % (folder / "dco.osdi")
    figures, log, cpu = blockfit.run_timed(deck, "loop", folder, setup.stop_time, extra_init=extra)
    rows = read_cycles(folder / "loop_cycles.txt")
    if setup.model:
        rows, _ = model_phases(folder, rows, vdd, setup.bridge_delay)
        values = noise_values(setup)
        (folder / "noise.txt").write_text("\n".join("%.9e" % value for value in values) + "\n")
        return rows, build_seconds, cpu
    if "supply_ma" not in figures:
        raise SimulationError("no supply current in %s" % folder)
    (folder / "supply_ma.txt").write_text("%.9g\n" % figures["supply_ma"])
    if setup.spine_switching:
        keep_farend(folder, figures, vdd)
    # The deck measures the FB offset of the first cycles REF edges only; a
    # line that the logic logs after the last of them has no offset.
    rows = [row for row in rows if row["cycle"] <= setup.cycles]
    return transistor_phases(rows, read_edges(log)), build_seconds, cpu


def keep_farend(folder, figures, vdd):
    """Supply current after the gate opened, and the far-end edges of a run.

    The waves, about 20 MB a run, are reduced to their interpolated edges
    in farend_edges.txt and then removed.
    """
    folder = Path(folder)
    for name in ("switching_ma", "switching_from_ns", "switching_to_ns"):
        if name not in figures:
            raise SimulationError("no %s in %s: the gate did not open" % (name, folder))
    (folder / "switching_ma.txt").write_text(
        "%.9g %.6f %.6f\n" % (figures["switching_ma"], figures["switching_from_ns"],
                              figures["switching_to_ns"]))
    waves = folder / FAREND_WAVES
    farend.write_edges(folder / FAREND_EDGES, farend.edges_from_wrdata(waves, vdd))
    waves.unlink()


def switching_power(folder, vdd):
    """Mean supply power (W) after the gate opened, and that window (s)."""
    path = Path(folder) / "switching_ma.txt"
    if not path.is_file():
        raise SimulationError("missing %s" % path)
    try:
        current, start, stop = (float(value) for value in path.read_text().split())
    except ValueError:
        raise SimulationError("garbled %s" % path) from None
    return current * 1e-3 * vdd, start * 1e-9, stop * 1e-9


def transistor_phases(rows, edges):
    """Give each logged cycle the FB offset that ngspice measured at its REF edge."""
    for row in rows:
        ref_time = row["ref_ns"] * 1e-9
        nearest = min(edges, key=lambda edge: abs(edge[0] - ref_time))
        row["phase_ps"] = nearest[1] if abs(nearest[0] - ref_time) < 100e-12 else float("nan")
    return rows


def read_transistor_run(folder):
    """Rows with phases of a finished transistor run, from its folder."""
    folder = Path(folder)
    log = folder / "loop.log"
    if not log.is_file():
        raise SimulationError("no ngspice log in %s" % folder)
    return transistor_phases(read_cycles(folder / "loop_cycles.txt"),
                             read_edges(log.read_text(errors="replace")))


def frozen_setup(setup, offset_lsb=0, cycles=CALIBRATION_CYCLES):
    """Pre-run of the same deck with the loop held (run bit low).

    The fine code is then the integer part of the preset integrator, moved
    by offset_lsb, and the cell is off.
    """
    integrator = setup.integrator + (offset_lsb << FRACTION_BITS)
    if not 0 <= integrator <= INTEGRATOR_TOP:
        raise ValueError("frozen code %d outside the fine bank" % (integrator >> FRACTION_BITS))
    return replace(setup, cycles=cycles, calibrate=False, frozen=True, cell=0,
                   writes=[], integrator=integrator)


def frozen_drift(rows, span=DRIFT_ROWS):
    """Drift of the FB offset a cycle (ps) and the offset of the second cycle.

    The drift is taken over the last span rows only, because the ring's
    frequency creeps for the first few cycles after the start. Most of the
    creep falls in the first cycle, so the start is placed by the second.
    """
    phases = [row["phase_ps"] for row in rows]
    if len(phases) < max(span, 2) + 1 or not all(math.isfinite(phase) for phase in phases):
        raise SimulationError("no FB offsets in the frozen run")
    drift = (phases[-1] - phases[-span]) / (rows[-1]["cycle"] - rows[-span]["cycle"])
    return drift, phases[1]


def lsb_edge_ps(setup):
    """Edge move a reference cycle of one fine LSB, at the setup's LSB."""
    return setup.lsb_hz / (setup.n / REF_PERIOD) * REF_PERIOD * 1e12


def start_advance(setup):
    """FB periods from the DCO's start to the second FB edge of a run."""
    return 1 + setup.pre_roll + (setup.fit.start_cycles / setup.n if setup.fit is not None else 0.0)


def calibrated(setup, drift, second):
    """Setup whose integrator centres the toggling cell on the target.

    drift and second come from the frozen run at the setup's integrator.
    The reference is shifted so that the second FB edge of the run lands
    phase_error_ps from the detector's balance. That edge follows the
    divider's start count of DCO edges and the FB periods up to it, all at
    the new whole code with the cell off, so its offset moves by that code
    change over those edges.
    """
    code = (setup.integrator >> FRACTION_BITS) + drift / lsb_edge_ps(setup) - setup.prop_step_lsb / 2
    integrator = min(INTEGRATOR_TOP, max(0, round(code * (1 << FRACTION_BITS))))
    whole = (integrator >> FRACTION_BITS) - (setup.integrator >> FRACTION_BITS)
    start = second - whole * lsb_edge_ps(setup) * start_advance(setup)
    shift = (start - setup.phase_error_ps - balance_ps(setup)) * 1e-12
    return replace(setup, calibrate=False, integrator=integrator,
                   ref_shift=setup.ref_shift + shift)


def calibrate(folder, setup, corner=None):
    """Frozen pre-run that sets the integrator and the start phase.

    Returns the new setup, the CPU seconds of the pre-run and its drift.
    """
    folder = Path(folder)
    rows, _, cpu = simulate(folder, frozen_setup(setup), corner)
    drift, second = frozen_drift(rows)
    tuned = calibrated(setup, drift, second)
    (folder / "calibration.txt").write_text(
        "drift_ps_per_cycle %.5f\nintegrator %d\nsecond_ps %.4f\n"
        % (drift, tuned.integrator, second))
    return tuned, cpu, drift


def balance_ps(setup):
    """Offset at which the detector balances, as the deck measures it.

    The behavioural loop measures its offset from the balance point itself.
    On a transistor DCO with the d_fdiv divider, FB passes one more bridge
    than REF before the flip-flop, so a behavioural detector balances with
    FB that much early. The transistor detector balances where its own
    bench found it, which the fit carries.
    """
    if setup.model:
        return 0.0
    if "bbpd" in setup.transistor:
        return setup.fit.balance * 1e12 if setup.fit is not None else 0.0
    if "divider" in setup.transistor:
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
    """Mean supply power (W) of the transistor run in folder."""
    path = Path(folder) / "supply_ma.txt"
    if not path.is_file():
        raise SimulationError("missing %s" % path)
    return float(path.read_text().split()[0]) * 1e-3 * vdd
