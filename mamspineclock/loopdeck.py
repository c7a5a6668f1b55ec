# ===========================================================================
# loopdeck.py   loop run files, logic build and read-back
# ===========================================================================
import math
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from mamspineclock import blockfit, farend, measure, spice, waveform
from mamspineclock.spice import BLOCKS, ROOT, SimulationError

RTL = ROOT / "rtl"
MODELS = ROOT / "models"
DECKS = ROOT / "benches" / "decks"
WRAPPER = DECKS / "loop_top.sv"
RUN_FILE = "loop_run.sp"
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
DECK_FILES = {frozenset(LOOP_BLOCKS): "loop_transistor.sp",
              frozenset({"refbuf", "bbpd"}): "loop_settle.sp",
              frozenset(): "loop_model.sp"}
LOGIC_INPUTS = ["ref", "rst", "fb", "early", "late"]
CODE_BUS = (["band%d" % i for i in range(5, -1, -1)]
            + ["fine%d" % i for i in range(FINE_BITS - 1, -1, -1)]
            + ["prop%d" % i for i in range(3, -1, -1)])
DIVIDE_BUS = ["p%d" % i for i in range(3, -1, -1)]
LOGIC_OUTPUTS = CODE_BUS + DIVIDE_BUS + ["restart", "en_req", "regen_req", "lock", "cal_fail"]
CYCLE_COLUMNS = ("cycle", "ref_ns", "late", "early", "band", "fine", "prop", "integrator",
                 "sigma", "state", "lock", "cal_fail", "lol", "raised")
FLAG_COLUMNS = ("late", "early", "lock", "cal_fail", "lol", "raised")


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
    # REF edge that ends the switching-power window, 0 for the run's last
    switching_edges: int = 0

    def __post_init__(self):
        unknown = set(self.transistor) - set(LOOP_BLOCKS)
        if unknown:
            raise ValueError("no such loop block: %s" % ", ".join(sorted(unknown)))
        deck_name(self)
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
            elif "dco" in self.transistor:
                self.max_step = 1e-12
            else:
                # The behavioural DCO places a time point beside each FB
                # crossing itself, and the transistor detector and buffer
                # set their own steps on their edges. 0.5, 1, 2 and 5 ps
                # gave the same phase steps to 0.001 ps in 8 cycles at tt,
                # 20 ps stopped with a time step too small before the first
                # edge, and 5 ps once stopped so at cycle 217 of a noisy
                # settling run that 2 and 4 ps completed.
                self.max_step = 2e-12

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
# Co-simulated logic
# ---------------------------------------------------------------------------

def logic_parameters(setup):
    """Reset values of the wrapper's parameters for the run: {name: value}."""
    return {"CONTROL_RESET": setup.control_word(), "DIVIDE_RESET": setup.n,
            "BAND_RESET": setup.band, "INTEGRATOR_RESET": setup.integrator,
            "CELL_RESET": int(setup.cell), "SIGMA_RESET": setup.sigma}


# Compiled logic and DCO by their inputs, so that runs that differ only in
# their parameter file (a scan of start phases) compile once: {key: folder}
_BUILT = {}
_BUILT_LOCK = threading.Lock()


def logic_sources():
    return [WRAPPER] + sorted(RTL.glob("*.sv"))


def build_key(setup):
    """What the compiled files depend on: the presets and each source as it stands."""
    sources = logic_sources()
    if "dco" not in setup.transistor:
        sources.append(MODELS / "dco.va")
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise SimulationError("missing %s" % ", ".join(missing))
    return (tuple(logic_parameters(setup).items()), "dco" in setup.transistor,
            tuple((str(path), path.stat().st_mtime_ns, path.stat().st_size) for path in sources))


def logic_command(setup):
    presets = ["-Ploop_top.%s=%d" % item for item in logic_parameters(setup).items()]
    return (["iverilog", "-g2012", "-o", "loop_top", "-s", "loop_top"] + presets
            + [str(path) for path in logic_sources()])


def build(folder, setup):
    """Compile the logic and the behavioural DCO into the run folder.

    Files compiled before from the same inputs are copied instead.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    outputs = ["loop_top"] + ([] if "dco" in setup.transistor else ["dco.osdi"])
    key = build_key(setup)
    start = time.monotonic()
    with _BUILT_LOCK:
        earlier = _BUILT.get(key)
    if earlier is not None and all((earlier / name).is_file() for name in outputs):
        for name in outputs:
            shutil.copy2(earlier / name, folder / name)
        return time.monotonic() - start
    commands = [logic_command(setup)]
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
        delay = first_fb_time(s) - s.fit.balance - s.fit.refbuf - REF_EDGE / 2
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
# Plain deck and run parameters
# ---------------------------------------------------------------------------

def deck_name(setup):
    """File name of the plain deck that holds the setup's blocks."""
    name = DECK_FILES.get(frozenset(setup.transistor))
    if name is None:
        raise ValueError("no loop deck holds just %s as transistors"
                         % ", ".join(sorted(setup.transistor)))
    return name


def deck_path(setup):
    path = DECKS / deck_name(setup)
    if not path.is_file():
        raise SimulationError("missing loop deck %s" % path)
    return path


def header_lines(corner):
    if corner is not None:
        return corner.header_lines()
    return [".include %s" % (KIT / "7nm_TT.pm"), ".temp 25",
            ".param vdd=0.7 rscale=1 cscale=1 wire=1"]


def cell_includes(setup, corner):
    """Leaf cells from blocks/ for scratch runs. A corner's netlist holds them."""
    if corner is not None:
        return []
    names = []
    if "refbuf" in setup.transistor:
        names.append("refbuf")
    if "dco" in setup.transistor:
        names += ["bias", "dco"]
    if "divider" in setup.transistor:
        names.append("tspc23")
    if "bbpd" in setup.transistor:
        names.append("bbpd")
    if "spine" in setup.transistor:
        names += ["splitter", "gate", "spine_driver", "spine_line", "farend_pair", "farend_rx"]
    missing = [name for name in names if not (BLOCKS / ("%s.sp" % name)).is_file()]
    if missing:
        raise SimulationError("missing blocks: %s" % ", ".join(missing))
    return [".include %s" % (BLOCKS / ("%s.sp" % name)) for name in names]


def run_text(setup, corner=None, vdd=0.7):
    """Text of loop_run.sp, which the plain deck includes from the run folder."""
    s = setup
    lines = ["* %s   parameters of one run of %s" % (RUN_FILE, deck_name(s))]

    # Corner and cells
    lines += header_lines(corner) + cell_includes(s, corner)
    lines.append(".param bridge_delay=%g code_edge=%g logic_delay=%g"
                 % (s.bridge_delay, s.code_edge, s.logic_delay))
    if s.transistor:
        lines.append(".options reltol=%g" % s.reltol)

    # Stimulus
    if s.model:
        edges = reference_edges(s)
        lines.append("* reference at the detector pins, less the FB delay and the balance offset")
        lines += reference_source(edges, vdd)
        lines.append("* frequency noise of the ring")
        lines += noise_source(edges, noise_values(s))
    else:
        starts = source_starts(s)
        lines.append("* reference with 20 ps edges, into 50 Ohm")
        lines += source_lines(starts, vdd)
        if "dco" not in s.transistor:
            lines.append("* frequency noise of the ring, stepping as each REF edge reaches the detector")
            lines += noise_source(starts + REF_EDGE / 2 + s.fit.refbuf, noise_values(s))

    # Fitted models
    if "dco" not in s.transistor:
        lines.append(s.fit.model_card("dco_model", fb_delay="%.9e" % fb_delay(s),
                                      start_cycles="%.3f" % (s.fit.start_cycles - 0.5),
                                      t_start="%g" % DCO_START, edges=0))
    if s.model:
        lines.append(".model detector_model d_dff clk_delay=%g set_delay=%g reset_delay=%g "
                     "rise_delay=%g fall_delay=%g" % ((s.fit.decision,) + (s.bridge_delay,) * 4))

    # DCO start
    if "dco" in s.transistor:
        lines += [".ic v(xdco.%s)={%.6f*vdd}" % item for item in hold_rail_levels()]

    # Control values
    values = [("stop_time", "%g" % s.stop_time), ("max_step", "%g" % s.max_step)]
    if s.transistor:
        values += [("supply_from", "%g" % ((2 + s.pre_roll) * REF_PERIOD)),
                   ("cycles", "%d" % s.cycles),
                   ("xspice_trtol", "%g" % (s.xspice_trtol or 0))]
    if "spine" in s.transistor:
        values.append(("switching", "%d" % s.spine_switching))
        values.append(("switching_edges", "%d" % s.switching_edges))
    lines += [".csparam %s=%s" % item for item in values]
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
    deck = deck_path(setup)
    build_seconds = build(folder, setup)
    vdd = corner.vdd if corner is not None else 0.7
    (folder / RUN_FILE).write_text(run_text(setup, corner, vdd))
    # The decks with the behavioural DCO load dco.osdi from the run folder
    # with pre_osdi. Loaded through .spiceinit, the model runs of the loop
    # bench found no model dco, with no error from the osdi command, while
    # the same folder run by hand loaded it.
    figures, log, cpu = spice.run_file_timed(deck, "loop", folder, setup.stop_time)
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
                   integrator=integrator)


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
    The transistor detector balances where its own bench found it, which
    the fit carries.
    """
    if setup.model or setup.fit is None:
        return 0.0
    return setup.fit.balance * 1e12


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
