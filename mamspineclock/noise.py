# ===========================================================================
# noise.py   ring sensitivity and device noise for the jitter budget
# ===========================================================================
import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mamspineclock import blockfit
from mamspineclock import dcobench as dco_bench
from mamspineclock import dcofit, jitter, measure, rtl, spice, waveform

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CARRIER         = 6.0e9
DIVIDE          = 24
BAND_LOW        = 1e6
BAND_HIGH       = 100e6
LATENCY         = 1

# kick transient
SETTLE_CYCLES   = 15
KICK_SPACING    = 5
KICK_WIDTH      = 2e-12
PRE_EDGES       = 2
SKIP_EDGES      = 2
POST_EDGES      = 2
STEPS_PER_CYCLE = 50
KICK_RELTOL     = 1e-5
LINEAR_LIMIT    = 0.05

# .noise at the bias points
BIAS_POINTS     = 12
NOISE_START     = 1e3
NOISE_STOP      = 1e9
EDGE_STOP       = 1e11
NOISE_PER_DEC   = 4
HOLD_OHMS       = 1.0

# loop frequency grid, reference-rate points up to half the rate
LOOP_START      = 1e3
LOOP_POINTS     = 400


@dataclass
class Node:
    """A ring-side node that is kicked and held for .noise.

    weight scales the node's noise power for the devices of its family
    that are not held themselves (binary banks, see the note).
    """
    name: str
    source: str
    kicks: int
    charge: float
    harmonics: int
    weight: float = 1.0


def nodes(fine, band):
    top_band = max(band.bit_length() - 1, 0)
    top_fine = max(fine.bit_length() - 1, 0)
    return [
        Node("ring1", "ring stage 1", 7, 1e-15, 2),
        Node("ring2", "ring stage 2", 7, 1e-15, 2),
        Node("ring3", "ring stage 3", 7, 1e-15, 2),
        Node("vring", "ring header", 5, 2e-15, 1),
        # 1 fC on vbp already reads 15 % more a coulomb at 2 fC
        Node("vbp", "bias cell", 5, 0.25e-15, 1),
        # code drivers are binary down to 2 fins, about twice the top bit
        Node("finen%d" % top_fine, "code drivers", 3, 1e-15, 0, 2.0),
        # open switches (set bits) as the code's share of the top bit
        Node("xf%d" % top_fine, "fine bank switches", 5, 1e-15, 1, fine / (1 << top_fine)),
        Node("xb1_%d" % top_band, "band bank switches", 5, 1e-15, 1,
             3.0 * band / (1 << top_band)),
    ]


class NoiseError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Probed copies of the leaf cells
# ---------------------------------------------------------------------------

def probe_cell(netlist, cell, ports):
    """The cell's subcircuit renamed CELL_probe with internal nodes as ports.

    ngspice cannot reach a node inside a subcircuit from the top level, so
    the kick sources and the holds connect through these ports.
    """
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends\b[^\n]*" % re.escape(cell), text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise NoiseError("no subcircuit %s in %s" % (cell, netlist))
    body = match.group(2)
    for port in ports:
        if not re.search(r"\s%s(\s|$)" % re.escape(port), body):
            raise NoiseError("%s has no node %s" % (cell, port))
    return "\n".join([".subckt %s_probe %s %s" % (cell, match.group(1).strip(), " ".join(ports)),
                      body.strip("\n"), ".ends %s_probe" % cell])


def dco_lines(corner, title, levels, probed, extra=()):
    """The dco bench's fixture with the probed DCO in place of the DCO."""
    sources = {pin: "%g" % (corner.vdd * levels[pin]) for pin in dco_bench.CODE_PINS}
    lines = dco_bench.fixture(corner, title, sources, KICK_RELTOL)
    index = next(k for k, line in enumerate(lines) if line.startswith("Xdco"))
    ports = " ".join("p_%s" % node for node in probed if node != "vring")
    lines[index] = "Xdco   vbp %s out tap vring vdd 0 %s dco_probe" % (" ".join(dco_bench.CODE_PINS), ports)
    lines = [".ic v(p_ring1)=0" if line.startswith(".ic ") else line for line in lines]
    start = lines.index(".control")
    probe = probe_cell(corner.netlist, "dco", [node for node in probed if node != "vring"])
    return lines[:start] + [probe, ""] + list(extra) + lines[start:]


def node_net(name):
    """Top-level net of a probed node; vbp and vring are DCO ports already."""
    return name if name in ("vbp", "vring") else "p_%s" % name


# ---------------------------------------------------------------------------
# Kick transient
# ---------------------------------------------------------------------------

def kick_plan(node_list, period):
    """Kick times (s) interleaved over the nodes, phases spread evenly."""
    order = []
    most = max(node.kicks for node in node_list)
    for round_ in range(most):
        for index, node in enumerate(node_list):
            if round_ < node.kicks:
                phase = (round_ + 0.5) / node.kicks + 0.02 * index
                order.append((node, phase % 1.0))
    plan = []
    for count, (node, phase) in enumerate(order):
        time = (SETTLE_CYCLES + KICK_SPACING * count + phase) * period
        plan.append((node, time))
    stop = (SETTLE_CYCLES + KICK_SPACING * len(order) + 3) * period
    return plan, stop


def kick_sources(plan, scale):
    """One PWL current source a node, a triangle of KICK_WIDTH each kick."""
    lines = []
    for node in {node.name: node for node, _ in plan}.values():
        points = ["0 0"]
        for other, time in plan:
            if other.name != node.name:
                continue
            peak = 2 * node.charge * scale / KICK_WIDTH
            points += ["%.6e 0" % time, "%.6e %.6e" % (time + KICK_WIDTH / 2, peak),
                       "%.6e 0" % (time + KICK_WIDTH)]
        lines.append("Ik_%s 0 %s pwl(%s)" % (node.name, node_net(node.name), " ".join(points)))
    return lines


def kick_deck(corner, levels, node_list, period, scale, name):
    plan, stop = kick_plan(node_list, period)
    probed = [node.name for node in node_list if node.name != "vbp"]
    step = period / STEPS_PER_CYCLE
    lines = dco_lines(corner, "noise bench kicks x%g" % scale, levels, probed,
                      ["* charge kicks"] + kick_sources(plan, scale))
    vectors = ["v(out)", "v(tap)"] + ["v(%s)" % node_net(node.name) for node in node_list]
    lines += ["tran %.4g %.6g 0 %.4g" % (step, stop, step),
              "wrdata %s.txt %s" % (name, " ".join(vectors)),
              "let tran_last = time[length(time)-1]",
              "echo \"tran_end = $&tran_last\"",
              ".endc", ".end", ""]
    return "\n".join(lines), plan, stop


def kick_shifts(edges, times):
    """Phase (0 to 1) and edge delay (s) that each kick at times caused.

    A clock is fitted to the PRE_EDGES edges before the kick, and the delay
    is the mean lateness against it of POST_EDGES edges that start
    SKIP_EDGES edges after the kick, when the ring has settled again.
    """
    edges = np.asarray(edges, dtype=float)
    phases, shifts = [], []
    for time in times:
        last = int(np.searchsorted(edges, time)) - 1
        first = last - PRE_EDGES + 1
        after = last + 1 + SKIP_EDGES
        if first < 0 or after + POST_EDGES > len(edges):
            raise NoiseError("kick at %.4g s lacks edges around it" % time)
        before = edges[first:last + 1]
        index = np.arange(len(before), dtype=float)
        period, start = np.polyfit(index, before, 1)
        if not period > 0:
            raise NoiseError("no clock before the kick at %.4g s" % time)
        later = np.arange(after, after + POST_EDGES) - first
        shifts.append(float(np.mean(edges[after:after + POST_EDGES] - (start + period * later))))
        phases.append(float((time - edges[last]) / period) % 1.0)
    return np.array(phases), np.array(shifts)


def run_kicks(corner, levels, node_list, period, scale, name, cpu):
    text, plan, stop = kick_deck(corner, levels, node_list, period, scale, name)
    _, _, seconds = spice.run_deck_timed(text, name, corner.workdir, stop)
    cpu.add(name, seconds)
    vectors = ["v(out)", "v(tap)"] + ["v(%s)" % node_net(node.name) for node in node_list]
    data = waveform.read_wrdata(corner.workdir / ("%s.txt" % name), vectors)
    edges = measure.crossings(data["time"], data["v(out)"], corner.vdd / 2, "rise")
    isf = {}
    for node in node_list:
        times = [time for other, time in plan if other.name == node.name]
        phases, shifts = kick_shifts(edges, times)
        charges = np.full(len(times), node.charge * scale)
        isf[node.name] = (jitter.fit_isf(phases, shifts, charges, node.harmonics), phases, shifts)
    return isf, data, edges


def bias_samples(data, edges, node_list, vdd):
    """Node voltages at BIAS_POINTS phases of the last whole cycle, phase 0
    at the out rising edge, and the out edge's own slope."""
    if len(edges) < 3:
        raise NoiseError("fewer than three out edges")
    start, period = edges[-2], edges[-1] - edges[-2]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start + phases * period
    samples = {node.name: np.interp(times, data["time"], data["v(%s)" % node_net(node.name)])
               for node in node_list}
    at_edge = {node.name: float(np.interp(start, data["time"], data["v(%s)" % node_net(node.name)]))
               for node in node_list}
    slopes = {}
    for name in ("v(out)", "v(tap)"):
        around = np.abs(data["time"] - start) < 0.05 * period
        if name == "v(tap)":
            crossing = measure.crossings(data["time"], data[name], vdd / 2, "rise")
            crossing = crossing[crossing >= edges[-3]]
            if len(crossing) == 0:
                raise NoiseError("no tap edge in the last cycles")
            around = np.abs(data["time"] - crossing[0]) < 0.05 * period
        slope = np.gradient(data[name][around], data["time"][around])
        if len(slope) == 0 or not np.max(np.abs(slope)) > 0:
            raise NoiseError("no slope at the %s edge" % name)
        slopes[name] = float(np.max(np.abs(slope)))
    return phases, samples, at_edge, slopes


# ---------------------------------------------------------------------------
# .noise at the bias points
# ---------------------------------------------------------------------------

def noise_deck(corner, levels, node_list, samples, at_edge, name):
    """Each node held at its sampled voltage through a silent 1-ohm resistor;
    the voltage across it is the node's short-circuit noise current."""
    probed = [node.name for node in node_list if node.name != "vbp"]
    holds = ["* holds at the sampled bias point", "Vnin nin 0 dc 0 ac 1",
             "Rnin nin 0 1k noisy=0"]
    for node in node_list:
        holds += ["Vh_%s h_%s 0 dc %g" % (node.name, node.name, at_edge[node.name]),
                  "Rh_%s %s h_%s %g noisy=0" % (node.name, node_net(node.name), node.name, HOLD_OHMS)]
    lines = dco_lines(corner, "noise bench bias points", levels, probed, holds)
    count = BIAS_POINTS
    for point in range(count + 1):
        values = at_edge if point == count else {key: value[point] for key, value in samples.items()}
        lines += ["alter Vh_%s dc = %.6g" % (key, value) for key, value in values.items()]
        lines.append("op")
        if point == count:
            lines += ["noise v(out) Vnin dec %d %g %g" % (NOISE_PER_DEC, NOISE_START, EDGE_STOP),
                      "setplot previous",
                      "wrdata %s_edge.txt onoise_spectrum" % name, "destroy all"]
            continue
        for node in node_list:
            lines += ["noise v(%s,h_%s) Vnin dec %d %g %g"
                      % (node_net(node.name), node.name, NOISE_PER_DEC, NOISE_START, NOISE_STOP),
                      "setplot previous",
                      "wrdata %s_%02d_%s.txt onoise_spectrum" % (name, point, node.name),
                      "destroy all"]
    lines += ["echo \"noise_done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(path):
    data = waveform.read_wrdata(path, ["onoise_spectrum"], scale="frequency")
    return data["frequency"], data["onoise_spectrum"]


def node_spectra(folder, name, node_list):
    """Short-circuit noise current density (A^2/Hz) by node and bias point."""
    spectra, frequencies = {}, None
    for node in node_list:
        rows = []
        for point in range(BIAS_POINTS):
            found, density = read_spectrum(Path(folder) / ("%s_%02d_%s.txt" % (name, point, node.name)))
            if frequencies is None:
                frequencies = found
            elif len(found) != len(frequencies) or np.any(np.abs(found / frequencies - 1) > 1e-6):
                raise NoiseError("%s: frequencies differ between bias points" % node.name)
            rows.append((density / HOLD_OHMS) ** 2)
        spectra[node.name] = np.array(rows)
    return frequencies, spectra


def split_flicker(spectra):
    """White level (each point's lowest density) and the flicker rest."""
    white = np.min(spectra, axis=1)
    flicker = np.maximum(spectra - white[:, None], 0.0)
    return white, flicker


def edge_jitter(folder, name, slope):
    """rms jitter (s) of an edge: the integrated noise over its slope."""
    frequencies, density = read_spectrum(Path(folder) / ("%s_edge.txt" % name))
    power = jitter.integrate(frequencies, density ** 2, frequencies[0], frequencies[-1])
    return math.sqrt(power) / slope


# ---------------------------------------------------------------------------
# Blocks outside the ring, input-referred
# ---------------------------------------------------------------------------

def stage_deck(corner, name, cell_lines, sweep, output, sources, edge_node, before_dc=()):
    """A transient for the edge slope, a DC sweep for the trip point and
    .noise at it, one deck."""
    vdd = corner.vdd
    lines = [name, corner.includes(), blockfit.test_cells(), "Vdd vdd 0 {vdd}",
             "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k noisy=0"] + sources + cell_lines + [
        ".options reltol=1e-4 method=trap abstol=1e-10 chgtol=1e-16",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "tran 0.5p 2.2n 0 0.5p",
        "wrdata %s_tran.txt v(%s)" % (name, edge_node),
        "let tran_last = time[length(time)-1]",
        "echo \"tran_end = $&tran_last\"",
        "destroy all"] + list(before_dc) + [
        "dc %s 0 %g 0.5m" % (sweep, vdd),
        "wrdata %s_dc.txt v(%s)" % (name, output),
        "meas dc trip when v(%s)=%g" % (output, vdd / 2),
        "set trip_value = $&trip",
        "echo \"trip = $trip_value\"",
        "destroy all",
        "alter %s dc = $trip_value" % sweep,
        "op",
        "noise v(%s) %s dec %d %g %g" % (output, sweep, NOISE_PER_DEC, NOISE_START, EDGE_STOP),
        "setplot previous",
        "wrdata %s_edge.txt inoise_spectrum" % name,
        "quit", ".endc", ".end", ""]
    return "\n".join(line for line in lines if line != "")


def stage_jitter(corner, name, deck, edge_node, cpu):
    """Input-referred noise up to the edge's own bandwidth, 1 / (2 t_edge),
    over the input edge's slope."""
    figures, _, seconds = spice.run_deck_timed(deck, name, corner.workdir, 2.2e-9)
    cpu.add(name, seconds)
    if "trip" not in figures:
        raise NoiseError("%s: no trip point" % name)
    data = waveform.read_wrdata(corner.workdir / ("%s_tran.txt" % name), ["v(%s)" % edge_node])
    slope = np.gradient(data["v(%s)" % edge_node], data["time"])
    steepest = float(np.max(np.abs(slope)))
    if not steepest > 0:
        raise NoiseError("%s: no edge" % name)
    top = steepest / (2 * corner.vdd)
    found = waveform.read_wrdata(corner.workdir / ("%s_edge.txt" % name), ["inoise_spectrum"],
                                 scale="frequency")
    frequencies, density = found["frequency"], found["inoise_spectrum"]
    if frequencies[-1] < top:
        raise NoiseError("%s: .noise stops below the edge bandwidth %.3g Hz" % (name, top))
    power = jitter.integrate(frequencies, density ** 2, frequencies[0], top)
    return math.sqrt(power) / steepest, steepest


def refbuf_jitter(corner, cpu):
    """Reference buffer loaded by the detector's data input and a bridge."""
    probe = probe_cell(corner.netlist, "refbuf", ["refb"])
    # The detector's clock is held high, as in lock when the REF edge comes.
    # Held low, its output latch has a balanced solution besides its two
    # states, and at ff and -40 C no operating point was found.
    cells = [probe, "Vdrv drv 0 {vdd}", "Xdut ref_in ref vdd 0 refb refbuf_probe",
             "Vclk clk 0 {vdd}", "Xload clk ref early late drv 0 bbpd", "Xbridge ref drv 0 bridge"]
    sources = ["Vref refedge 0 %s" % blockfit.pulse(2e-9, 0.3e-9, 20e-12),
               "Vsweep refsrc refedge dc 0 ac 1", "Rref refsrc ref_in {50*rscale}"]
    deck = stage_deck(corner, "noise_refbuf", cells, "Vsweep", "ref", sources, "ref_in")
    return stage_jitter(corner, "noise_refbuf", deck, "ref_in", cpu)


def detector_jitter(corner, cpu):
    """Data input stage of the detector, fed by the reference buffer."""
    probe = probe_cell(corner.netlist, "bbpd", ["db"])
    cells = [probe, "Vdrv drv 0 {vdd}",
             "Xdut clk ref early late vdd 0 db bbpd_probe",
             "Xle early drv 0 bridge", "Xll late drv 0 bridge"]
    # The source resistor is silent, so that the buffer's noise, counted
    # on its own, is not counted here again.
    sources = ["Vref refedge 0 %s" % blockfit.pulse(2e-9, 0.3e-9, 20e-12),
               "Vsweep refsrc refedge dc 0 ac 1", "Rref refsrc ref 50 noisy=0", "Vclk clk 0 {vdd}"]
    deck = stage_deck(corner, "noise_detector", cells, "Vsweep", "db", sources, "ref")
    return stage_jitter(corner, "noise_detector", deck, "ref", cpu)


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

def loop_gains(fit, band, setting, divide=DIVIDE):
    """Tracking gear in seconds of FB edge a decision: the cell toggles by
    the band table's setting, the integral steps the logic's tracking step
    times the setting, in fine LSB."""
    proportional = divide * fit.unit[band] * fit.bank_units(setting) / 2
    integral = divide * abs(fit.b[band]) * setting * rtl.tracking_integral()
    return jitter.Loop(proportional, integral, LATENCY, 1 / blockfit.REF_PERIOD)


def operating_codes(fit, settings, target=CARRIER):
    """Band, fine code and cell code that give target with the cell centred."""
    band, _ = fit.preset(target)
    setting = settings[band]
    band, code = fit.preset(target, fit.bank_units(setting) / 2)
    setting = settings[band]
    code = fit.code(target, band, fit.bank_units(setting) / 2)
    fine = int(round(code))
    if not 0 <= fine < dcofit.FINE_CODES:
        raise NoiseError("fine code %.1f for %.4g Hz out of range" % (code, target))
    return band, fine, setting


def budget(corner, fit, settings, cpu, linearity=False):
    """Free-running and closed-loop phase noise by source at 6.0 GHz."""
    band, fine, setting = operating_codes(fit, settings)
    cell = int(round(setting / 2))
    levels = dco_bench.pin_levels(band, fine, cell)
    period = 1 / CARRIER
    node_list = nodes(fine, band)

    # sensitivity from charge kicks
    isf, data, edges = run_kicks(corner, levels, node_list, period, 1.0, "noise_kicks", cpu)
    carrier = 1 / float(np.median(np.diff(edges[-20:])))
    checks = {}
    if linearity:
        double, _, _ = run_kicks(corner, levels, node_list, period, 2.0, "noise_kicks_x2", cpu)
        for node in node_list:
            one, two = isf[node.name][0], double[node.name][0]
            checks[node.name] = abs(two.rms() - one.rms()) / one.rms()

    # device noise at the bias points
    phases, samples, at_edge, slopes = bias_samples(data, edges, node_list, corner.vdd)
    text = noise_deck(corner, levels, node_list, samples, at_edge, "noise_points")
    figures, _, seconds = spice.run_deck_timed(text, "noise_points", corner.workdir)
    cpu.add("noise_points", seconds)
    if figures.get("noise_done") != 1:
        raise NoiseError("noise_points did not finish")
    frequencies, spectra = node_spectra(corner.workdir, "noise_points", node_list)

    # free-running drift by source
    grid = loop_grid()
    drift = {}
    for node in node_list:
        white, flicker = split_flicker(spectra[node.name])
        values = isf[node.name][0](phases)
        part = node.weight * jitter.drift_psd(values, white, flicker)
        slope = power_law_tail(frequencies, part)
        part = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(part),
                                left=np.nan, right=np.nan))
        low = np.isnan(part)
        part[low] = slope(grid[low])
        drift[node.source] = drift.get(node.source, 0) + part

    # blocks outside the ring
    output = edge_jitter(corner.workdir, "noise_points", slopes["v(out)"])
    refbuf, _ = refbuf_jitter(corner, cpu)
    detector, _ = detector_jitter(corner, cpu)
    inputs = {"reference buffer": refbuf, "detector": detector}

    loop = loop_gains(fit, band, setting)
    closure = jitter.close_loop(loop, drift, inputs, grid)
    return Budget(corner=corner.name, band=band, fine=fine, setting=setting, carrier=carrier,
                  isf=isf, nodes=node_list, drift=drift, inputs=inputs, output=output,
                  closure=closure, loop=loop, linearity=checks, slopes=slopes)


def loop_grid():
    return np.logspace(math.log10(LOOP_START), math.log10(0.5 / blockfit.REF_PERIOD), LOOP_POINTS)


def power_law_tail(frequencies, values):
    """Extension below the lowest .noise point along its first decade."""
    k = min(NOISE_PER_DEC, len(frequencies) - 1)
    slope = math.log(values[k] / values[0]) / math.log(frequencies[k] / frequencies[0])
    return lambda f: values[0] * (np.asarray(f) / frequencies[0]) ** slope


@dataclass
class Budget:
    corner: str
    band: int
    fine: int
    setting: int
    carrier: float
    isf: dict
    nodes: list
    drift: dict
    inputs: dict
    output: float
    closure: object
    loop: object
    linearity: dict
    slopes: dict

    def free_dbc(self):
        grid = self.closure.frequencies
        total = sum(self.drift.values())
        return grid, jitter.phase_noise_dbc(grid, total, CARRIER)

    def free_at(self, offset):
        grid, dbc = self.free_dbc()
        return float(np.interp(math.log(offset), np.log(grid), dbc))

    def closed_timing(self):
        """Closed-loop timing PSD by source, the output stage added after the loop."""
        parts = dict(self.closure.closed)
        parts["output stage"] = np.full(len(self.closure.frequencies), 2 * self.output ** 2 / CARRIER)
        return parts

    def shares(self):
        grid = self.closure.frequencies
        powers = {name: jitter.integrate(grid, np.maximum(value, 1e-300), BAND_LOW, BAND_HIGH)
                  for name, value in self.closed_timing().items()}
        return powers

    def rj(self):
        return math.sqrt(sum(self.shares().values()))

    def white_fm(self):
        """Model's white frequency noise a reference cycle with the same
        free-running phase noise at 1 MHz."""
        return jitter.white_fm_per_cycle(self.free_at(1e6), 1e6, CARRIER, blockfit.REF_PERIOD)

    def write_csv(self, path, run):
        grid = self.closure.frequencies
        free = {name: value for name, value in self.closure.free.items()}
        closed = self.closed_timing()
        names = sorted(set(free) | set(closed))
        keep = (grid >= 1e4)
        with open(path, "w", newline="") as handle:
            handle.write("# estimate: phase noise by source at %.3g GHz, dBc/Hz\n" % (CARRIER / 1e9))
            for key, value in sorted(run.items()):
                handle.write("# %s %s\n" % (key, value))
            writer = csv.writer(handle)
            writer.writerow(["offset_hz"] + ["free %s" % name for name in names]
                            + ["closed %s" % name for name in names])
            for k in np.nonzero(keep)[0]:
                row = ["%.6g" % grid[k]]
                for table in (free, closed):
                    for name in names:
                        value = table[name][k] if name in table else 0.0
                        row.append("%.3f" % dbc_of_timing(value, CARRIER) if value > 0 else "")
                writer.writerow(row)


def dbc_of_timing(value, carrier):
    return 10 * math.log10(value * (2 * math.pi * carrier) ** 2 / 2)


def report(result):
    """Figures of the budget, each an estimate."""
    print("# jitter budget (estimate): band %d, fine %d, cell setting %d, ring at %.4f GHz"
          % (result.band, result.fine, result.setting, result.carrier / 1e9))
    for node in result.nodes:
        fit = result.isf[node.name][0]
        spice.report("isf_rms_fs_per_fc_%s" % node.name, fit.rms())
        spice.report("isf_fit_residual_pct_%s" % node.name, 100 * fit.residual / max(fit.rms(), 1e-30))
    for name, value in sorted(result.linearity.items()):
        spice.report("isf_linearity_pct_%s" % name, 100 * value)
    spice.report("pn_free_1mhz_dbc", result.free_at(1e6))
    spice.report("detector_gain_per_ps", result.closure.gain * 1e-12)
    spice.report("detector_sigma_ps", result.closure.sigma * 1e12)
    spice.report("closed_bw_mhz", result.closure.bandwidth() / 1e6)
    powers = result.shares()
    for name, value in jitter.share(powers).items():
        spice.report("rj_share_pct_%s" % name.replace(" ", "_"), value)
    for name, value in sorted(result.inputs.items()):
        spice.report("input_jitter_fs_%s" % name.replace(" ", "_"), value * 1e15)
    spice.report("output_stage_jitter_fs", result.output * 1e15)
    spice.report("model_noise_ps", result.white_fm() * 1e12)
    spice.report("rj_rms_ps", result.rj() * 1e12)


def run_budget(corner, fit, settings, cpu, run, linearity=False):
    """Budget at the corner, printed and written to phase_noise.csv."""
    result = budget(corner, fit, settings, cpu, linearity)
    report(result)
    result.write_csv(corner.workdir / "phase_noise.csv", run)
    spice.report("cpu_seconds_jitter", cpu.total("noise_"))
    return result
