#!/usr/bin/env python3
# ===========================================================================
# logic.py   closed-loop logic bench and reset test
# ===========================================================================
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ROOT / "benches" / "logic"

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

CASES_FOLDER      = ROOT / "tests" / "cases"
CASES_VARIABLE    = "LOGIC_MODEL_CASES"
CORNERS           = {"tt": "tt_0p70v_25c", "ss": "ss_0p665v_125c", "ff": "ff_0p735v_m40c"}
TIMING            = ("ref_ps", "divider_ps", "balance_ps", "decision_ps", "window_ps", "noise_ps")
BANDS             = 64
DIVIDES           = range(20, 27)
LOCK_LIMIT_US     = 4.0
PHASE_LIMIT_PS    = 100.0
HOLD_CYCLES       = 100000
STATISTICS_CYCLES = 1000000
START_PHASES      = ((0.0, 0.0), (1000.3, 0.25), (2000.7, 0.5), (3000.1, 0.75))
RESIDUALS         = (0.0, 0.25, -0.25, 0.45, -0.45)
FINE_RESIDUALS    = (320, -320, 500, -500)
SHIFT_OFFSET      = 20
JUMP_CYCLE        = 900
JUMP_BANDS        = 3

# Disturbances after lock: frequency steps in fine LSB of the band in use,
# a drift over the whole fine range, and FB counts injected in lock. A plus
# step makes the DCO faster.
AFTER_LOCK_CYCLE  = 1200
STEP_LSB          = (1, 4, 10, 20, 40)
STEP_SLIP_LSB     = (100, 200)
STEP_DIVIDES      = (20, 23, 26)
STEP_RUN_CYCLES   = 2800
RETURN_CYCLES     = 500
DRIFT_CYCLES      = 100000
DRIFT_SETTLE      = 4000
GAINS             = (0.9, 1.0, 1.1)
WIDE_GAINS        = (0.8, 1.25)
CROSS_PAST        = 100
CROSS_BELOW       = 64
CROSS_SLOWER      = 4
NOISE_SCALES      = (1.0, 2.0)
FINE_CODES        = 1024
MID_CODE          = 512
SLIP_EVERY        = 100
SLIP_COUNT        = 10
SLIP_DROP_CYCLES  = 64
FREQUENCY_PPM     = 100.0
MOVE_RESIDUAL     = 4.0

# Middle of each search window, in cycles from the start of the search, by
# the band bit that the window decides. The slips tried are one count in the
# 64-, 32- and 16-cycle windows of bits 1 to 3, then two counts.
WINDOW_MIDDLE     = {3: 52, 2: 80, 1: 132}
SLIPS             = ((1, 1), (2, 1), (3, 1), (1, 2), (2, 2), (3, 2))

# registers read at the end of a run
SLIP_COUNT_REGISTER, PULL_IN_REGISTER, MOVE_REGISTER = 9, 10, 11
RAISE_REGISTER, LONGEST_REGISTER, STEP_UP_REGISTER, STEP_DOWN_REGISTER = 12, 13, 14, 15

# register map, control and status bits, state codes
CONTROL, DIVIDE, BAND, INTEGER, FRACTION, OFFSET, STATUS = range(7)
RUN, PRESET, TRACK, HOLD, GATE, REGEN, RELOAD = (1 << bit for bit in range(7))
COLD              = RUN | GATE | RELOAD
PRESET_ACQUIRE    = RUN | PRESET | GATE | RELOAD
DIVIDE_ERROR      = 1 << 2
LOSS_SEEN         = 1 << 3
TIMEOUT_USED      = 1 << 9
MIDDLE_STATE      = 7
TIMEOUT_CYCLES    = 512


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Model case files
# ---------------------------------------------------------------------------

@dataclass
class Model:
    corner: str
    timing: dict
    bands: list
    path: Path = None

    def period(self, band, fine=MID_CODE, prop=0):
        a, b, unit = self.bands[band]
        return a + b * fine - unit * prop

    def nearest_band(self, period):
        return min(range(BANDS), key=lambda band: abs(self.period(band) - period))

    def band_step(self, band):
        below = band if band < BANDS - 1 else band - 1
        return self.period(below + 1) - self.period(below)

    def shortest(self):
        return min(self.period(band, FINE_CODES - 1, 15) for band in range(BANDS))

    def longest(self):
        return max(self.period(band, 0, 0) for band in range(BANDS))


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError("%s: garbled number %r" % (where, text)) from None
    if not math.isfinite(value):
        raise BenchError("%s: %r is not finite" % (where, text))
    return value


def read_model(path, corner=None):
    """One corner's model case file, checked: every item, every band, no garbled line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError("missing model case file: %s" % path)
    items, bands = {}, {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = "%s:%d" % (path, line_number)
        name = fields[0]
        if name == "band":
            if len(fields) != 5:
                raise BenchError("%s: garbled band line, 4 values expected" % where)
            band = number(fields[1], where)
            if band != int(band) or not 0 <= band < BANDS or int(band) in bands:
                raise BenchError("%s: band %s out of range or repeated" % (where, fields[1]))
            a, b, unit = (number(value, where) for value in fields[2:])
            if a <= 0 or b >= 0 or unit <= 0:
                raise BenchError("%s: band %s needs a_ps > 0, b_ps < 0 and unit_ps > 0"
                                 % (where, fields[1]))
            bands[int(band)] = (a, b, unit)
        elif name == "corner" or name in TIMING:
            if len(fields) != 2 or name in items:
                raise BenchError("%s: garbled or repeated %s" % (where, name))
            items[name] = fields[1] if name == "corner" else number(fields[1], where)
        else:
            raise BenchError("%s: unknown item %s" % (where, name))

    missing = [name for name in ("corner",) + TIMING if name not in items]
    if missing:
        raise BenchError("%s: missing %s" % (path, ", ".join(missing)))
    absent = sorted(set(range(BANDS)) - set(bands))
    if absent:
        raise BenchError("%s: bands missing: %s" % (path, " ".join(map(str, absent))))
    if corner and items["corner"] != corner:
        raise BenchError("%s: corner %s, expected %s" % (path, items["corner"], corner))
    for name in ("ref_ps", "decision_ps"):
        if items[name] <= 0:
            raise BenchError("%s: %s must be positive" % (path, name))
    for name in ("divider_ps", "window_ps", "noise_ps"):
        if items[name] < 0:
            raise BenchError("%s: %s must not be negative" % (path, name))

    model = Model(items["corner"], {name: items[name] for name in TIMING},
                  [bands[band] for band in range(BANDS)], path)
    for band in range(1, BANDS):
        if model.period(band) >= model.period(band - 1):
            raise BenchError("%s: band %d is not faster than band %d" % (path, band, band - 1))
    return model


def parameter_text(model):
    """Bare numbers for the harness, in the order that it reads them."""
    values = [model.timing[name] for name in TIMING]
    for band in model.bands:
        values += list(band)
    return " ".join(repr(float(value)) for value in values) + "\n"


def load_models(folder):
    return {key: read_model(Path(folder) / ("model_%s.txt" % key), corner)
            for key, corner in CORNERS.items()}


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_cpu():
    """User and system time of the bench and of every child it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + child_cpu()


def run_tool(command, what, **options):
    try:
        result = subprocess.run(command, capture_output=True, text=True, **options)
    except OSError as error:
        raise BenchError("%s cannot run: %s" % (what, error)) from None
    if result.returncode != 0:
        tail = "\n".join((result.stderr or result.stdout).strip().splitlines()[-12:])
        raise BenchError("%s failed (exit %d):\n%s" % (what, result.returncode, tail))
    return result


def rtl_sources():
    return sorted(str(path) for path in RTL.glob("*.sv"))


def build_harness(folder):
    """Verilates the logic with the phase-domain harness; returns the binary."""
    if shutil.which("verilator") is None:
        raise BenchError("verilator not found")
    objects = folder / "harness_build"
    if objects.exists():
        shutil.rmtree(objects)
    run_tool(["verilator", "--cc", "--exe", "--build", "-j", "2", "-O2", "--top-module",
              "pll_logic", "-Wno-fatal", "--Mdir", str(objects), "-o", "harness",
              "-CFLAGS", "-O2 -std=c++17"] + rtl_sources() + [str(SOURCES / "harness.cpp")],
             "verilator build")
    binary = objects / "harness"
    if not binary.is_file():
        raise BenchError("verilator build left no harness")
    return binary


def run_harness(binary, runs):
    """Runs every case line through one harness process; returns results by name."""
    text = "".join(run.line() + "\n" for run in runs)
    result = run_tool([str(binary)], "harness", input=text)
    found = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if not fields:
            continue
        values = {}
        for item in fields[1:]:
            key, _, value = item.partition("=")
            values[key] = value if key in ("histogram", "injected", "moves") else float(value)
        found[fields[0]] = values
    missing = [run.name for run in runs if run.name not in found]
    if missing:
        raise BenchError("harness gave no result for %s" % ", ".join(missing[:5]))
    return found


def reset_test(folder):
    """Icarus reset test; returns the number of outputs that were ever unknown."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError("%s not found" % tool)
    binary = folder / "reset_tb"
    run_tool(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb",
              str(SOURCES / "reset_tb.sv")] + rtl_sources(), "iverilog build of the reset test")
    result = run_tool(["vvp", "-n", str(binary)], "reset test")
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)$", result.stdout, re.MULTILINE)
    if len(found) != 1 or not checks or int(checks[0]) == 0:
        raise BenchError("reset test printed no result:\n%s" % result.stdout[-2000:])
    for line in result.stdout.splitlines():
        if line.startswith("unknown output"):
            print("# reset test: %s" % line)
    return int(found[0])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class Run:
    name: str
    model: str
    cycles: int
    writes: list
    seed: int
    ref_offset: float = 0.0
    dco_phase: float = 0.0
    scale: float = 1.0
    offset: float = 0.0
    noise: bool = True
    extra: list = field(default_factory=list)
    tag: dict = field(default_factory=dict)

    def line(self):
        items = ["name=%s" % self.name, "model=%s" % self.model, "cycles=%d" % self.cycles,
                 "ref_offset=%r" % self.ref_offset, "dco_phase=%r" % self.dco_phase,
                 "scale=%r" % self.scale, "offset=%r" % self.offset,
                 "noise=%d" % self.noise, "seed=%d" % self.seed]
        items += ["write=%d:%d:%d" % write for write in self.writes]
        return " ".join(items + self.extra)


@dataclass
class Case:
    name: str
    runs: list
    judge: object
    miss: object = None


def cold_writes(n, control=COLD):
    return [(1, DIVIDE, n), (2, CONTROL, control)]


def preset_writes(n, band, whole):
    return [(1, DIVIDE, n), (2, BAND, band), (3, INTEGER, whole), (4, FRACTION, 0),
            (5, CONTROL, PRESET_ACQUIRE)]


def target_period(model, n):
    return model.timing["ref_ps"] / n


def residual_offset(model, n, fraction):
    """Period offset that puts the target a fraction of a band step from a band centre."""
    target = target_period(model, n)
    band = model.nearest_band(target)
    return target - model.period(band) - fraction * model.band_step(band), band


def locked_right(result):
    """Locked at the end, at the right frequency, never lost, gate only in lock."""
    return (result["lock"] == 1 and result["lol_events"] == 0 and result["slips"] == 0
            and result["worst_phase_ps"] < PHASE_LIMIT_PS and result["en_unlocked"] == 0)


def locked_in_time(result):
    return (locked_right(result) and 0 <= result["lock_us"] <= LOCK_LIMIT_US
            and result["cal_fail"] == 0)


def false_lock(result):
    """Lock asserted at the end while FB is off the reference by over FREQUENCY_PPM."""
    return result["lock"] == 1 and abs(result["error_ppm"]) > FREQUENCY_PPM


def locked_on_frequency(result):
    return (result["lock"] == 1 and abs(result["error_ppm"]) <= FREQUENCY_PPM
            and result["cal_fail"] == 0 and result["en_unlocked"] == 0)


def status(result, bit):
    return int(bool(int(result["status"]) & bit))


def side(value):
    return "plus" if value > 0 else "minus"


# ---------------------------------------------------------------------------
# Cold start and search
# ---------------------------------------------------------------------------

def judge_cold(results, runs):
    good = [locked_in_time(result) for result in results]
    worst = max(range(len(results)), key=lambda index: (not good[index], results[index]["lock_us"]))
    result = results[worst]
    return all(good), ("lock %.3f us worst of %d start phases (phase %d), band %d fine %d, lol %d"
                       % (result["lock_us"], len(results), runs[worst].tag["phase"], result["band"],
                          result["fine"], result["lol_events"]))


def cold_cases(models):
    cases = []
    for key in models:
        for n in DIVIDES:
            runs = [Run("cold_%s_n%d_p%d" % (key, n, index), key, 1300, cold_writes(n),
                        1000 + 10 * n + index, ref_offset=phase[0], dco_phase=phase[1],
                        tag={"phase": index})
                    for index, phase in enumerate(START_PHASES)]
            cases.append(Case("cold_%s_n%d" % (key, n), runs, judge_cold))
    return cases


def judge_residual(results, runs):
    good, figures = [], []
    for result, run in zip(results, runs):
        moved = result["band"] - run.tag["band"]
        good.append(locked_in_time(result) and abs(moved) <= 1)
        figures.append("%+.2f:%s%.2f" % (run.tag["fraction"], "" if good[-1] else "FAIL ",
                                         result["lock_us"]))
    residual = max(abs(result["fine"] - MID_CODE) for result in results)
    slowest = max(result["lock_us"] for result in results)
    return all(good), ("lock %.3f us worst, fine residual %d LSB, by residual %s"
                       % (slowest, residual, " ".join(figures)))


def residual_cases(models):
    cases = []
    for key, model in models.items():
        for n in DIVIDES:
            runs = []
            for index, fraction in enumerate(RESIDUALS):
                offset, band = residual_offset(model, n, fraction)
                runs.append(Run("residual_%s_n%d_r%d" % (key, n, index), key, 1300, cold_writes(n),
                                2000 + 10 * n + index, ref_offset=700.0 * index, offset=offset,
                                tag={"band": band, "fraction": fraction}))
            cases.append(Case("residual_%s_n%d" % (key, n), runs, judge_residual))
    return cases


def judge_slip(results, runs, direction):
    """The first run whose last search window sits a band off the unforced result."""
    unforced = {run.tag["fraction"]: result for result, run in zip(results, runs)
                if run.tag["window"] is None}
    for result, run in zip(results, runs):
        base = unforced[run.tag["fraction"]]
        off = result["measured_band"] - base["band"]
        if off * direction < 1:
            continue
        if run.tag["window"] is None:
            forcing = "no slip"
        else:
            forcing = "%d count slip in the bit %d window" % (run.tag["counts"], run.tag["window"])
        good = locked_in_time(result) and result["corrected_band"] == base["band"]
        return good, ("last window on band %d, %+d from %d (%s), corrected to %d, lock %.3f us"
                      % (result["measured_band"], off, base["band"], forcing,
                         result["corrected_band"], result["lock_us"]))
    return False, "no slip tried moved the last window %s" % ("up" if direction > 0 else "down")


def slip_cases(models):
    """The search one band off each way, forced by a count slip where needed."""
    cases = []
    for key, n in (("ss", 26), ("ff", 20)):
        model = models[key]
        for name, direction in (("high", 1), ("low", -1)):
            runs = []
            for index, fraction in enumerate(RESIDUALS):
                offset, _ = residual_offset(model, n, fraction)
                for window, counts in [(None, 0)] + list(SLIPS):
                    # a lost count reads slow and pushes the search up
                    extra = []
                    if window is not None:
                        slip = -counts if direction > 0 else counts
                        extra = ["search_slip=%d:%d" % (WINDOW_MIDDLE[window], slip)]
                    label = "slip_%s_n%d_%s_r%d_w%s_%d" % (key, n, name, index, window, counts)
                    runs.append(Run(label, key, 1300, cold_writes(n), 3000 + index, offset=offset,
                                    extra=extra,
                                    tag={"fraction": fraction, "window": window, "counts": counts}))
            cases.append(Case("search_slip_%s_n%d_%s" % (key, n, name), runs,
                              partial(judge_slip, direction=direction)))
    return cases


# ---------------------------------------------------------------------------
# Acquisition
# ---------------------------------------------------------------------------

def judge_fine_residual(results, runs):
    good = [locked_right(result) and result["cal_fail"] == 0 for result in results]
    slowest = max(result["lock_us"] if result["lock_us"] >= 0 else math.inf for result in results)
    retries = sum(status(result, TIMEOUT_USED) for result in results)
    slips = sum(result["slips"] for result in results)
    return all(good), ("lock %.3f us worst of N = 20, 23, 26, timeout retries %d, "
                       "cycle slips in lock %d" % (slowest, retries, slips))


def fine_residual_cases(models):
    """Large residuals at the start of acquisition: lock only at the right frequency."""
    cases = []
    for key, model in models.items():
        for residual in FINE_RESIDUALS:
            runs = []
            for n in (20, 23, 26):
                offset, band = residual_offset(model, n, 0.0)
                a, b, _ = model.bands[band]
                whole = int(round((target_period(model, n) - offset - a) / b)) + residual
                whole = max(0, min(FINE_CODES - 1, whole))
                runs.append(Run("fine_%s_%+d_n%d" % (key, residual, n), key, 2500,
                                preset_writes(n, band, whole), 4000 + n,
                                ref_offset=1234.5, offset=offset))
            cases.append(Case("fine_residual_%s_%s%d" % (key, side(residual), abs(residual)), runs,
                              judge_fine_residual))
    return cases


def judge_far_band(results, runs, band):
    result = results[0]
    good = (locked_right(result) and status(result, TIMEOUT_USED)
            and result["middle_cycle"] > TIMEOUT_CYCLES and abs(result["band"] - band) <= 1)
    return bool(good), ("first gear shift at cycle %d, timeout retry %d, lock %.3f us, band %d"
                        % (result["middle_cycle"], status(result, TIMEOUT_USED), result["lock_us"],
                           result["band"]))


def far_band_cases(models):
    """A preset band far off slips, with no gear shift, until the timeout's retry searches."""
    model = models["tt"]
    band = model.nearest_band(target_period(model, 23))
    cases = []
    for moved in (6, -6):
        run = Run("far_%+d" % moved, "tt", 1800, preset_writes(23, band + moved, MID_CODE),
                  9500 + moved)
        cases.append(Case("far_band_tt_%s6" % side(moved), [run],
                          partial(judge_far_band, band=band)))
    return cases


def judge_shift(results, runs):
    result = results[0]
    return locked_in_time(result), ("lock %.3f us, longest run before lock %d, lol %d"
                                    % (result["lock_us"], result["longest_track"],
                                       result["lol_events"]))


def shift_cases(models):
    """A fine-code step written as the acquisition gear hands over."""
    cases = []
    for key in models:
        for step in (SHIFT_OFFSET, -SHIFT_OFFSET):
            run = Run("shift_%s_%+d" % (key, step), key, 1300, cold_writes(26), 9000 + step,
                      extra=["on_state=%d:%d:%d" % (MIDDLE_STATE, OFFSET, step & 0x7ff)])
            cases.append(Case("shift_residual_%s_%s%d" % (key, side(step), SHIFT_OFFSET), [run],
                              judge_shift))
    return cases


# ---------------------------------------------------------------------------
# Failures, registers and loss of lock
# ---------------------------------------------------------------------------

def judge_out_of_range(results, runs):
    result = results[0]
    good = (result["cal_fail"] == 1 and result["lock_cycle"] < 0 and result["en_cycles"] == 0
            and result["moved_after_fail"] == 0 and result["fail_cycle"] > 0)
    return good, ("cal_fail %d at %.3f us, never locked %d, gate open %d cycles, "
                  "codes moved %d, band %d"
                  % (result["cal_fail"], result["fail_cycle"] * 4e-3, result["lock_cycle"] < 0,
                     result["en_cycles"], result["moved_after_fail"], result["band"]))


def out_of_range_cases(models):
    """Every DCO frequency scaled so that the target lies 10 % outside the range."""
    cases = []
    for key, model in models.items():
        for end, n in (("high", 26), ("low", 20)):
            target = target_period(model, n)
            if end == "high":
                scale = 1.1 * target / model.shortest()
            else:
                scale = target / (1.1 * model.longest())
            run = Run("range_%s_%s" % (key, end), key, 1500, cold_writes(n), 5000, scale=scale)
            cases.append(Case("out_of_range_%s_%s" % (key, end), [run], judge_out_of_range))
    return cases


def judge_divide(results, runs):
    result = results[0]
    good = (status(result, DIVIDE_ERROR) and result["divide"] == 24 and result["p"] == 8
            and locked_right(result))
    return bool(good), ("flagged %d, N read %d, p %d, still locked %d"
                        % (status(result, DIVIDE_ERROR), result["divide"], result["p"],
                           result["lock"]))


def judge_gate(results, runs):
    allowed, barred = results
    good = (locked_right(allowed) and allowed["en_cycles"] == allowed["locked_cycles"]
            and barred["lock"] == 1 and barred["en_cycles"] == 0)
    return good, ("gate open %d of %d locked cycles, %d before lock; barred %d of %d"
                  % (allowed["en_cycles"], allowed["locked_cycles"], allowed["en_unlocked"],
                     barred["en_cycles"], barred["locked_cycles"]))


def judge_regen(results, runs):
    on, off = results
    return (on["regen_req"] == 1 and off["regen_req"] == 0,
            "regen_req %d with the bit, %d without" % (on["regen_req"], off["regen_req"]))


def register_cases(models):
    cases = []
    for value in (31, 19):
        run = Run("divide_%d" % value, "tt", 1200, cold_writes(24) + [(800, DIVIDE, value)],
                  6000 + value)
        cases.append(Case("illegal_n_%d" % value, [run], judge_divide))
    gate = [Run("gate_allowed", "tt", 1000, cold_writes(23, COLD), 6100),
            Run("gate_barred", "tt", 1000, cold_writes(23, RUN | RELOAD), 6101)]
    cases.append(Case("gate_after_lock", gate, judge_gate))
    regen = [Run("regen_on", "tt", 100, cold_writes(23, COLD | REGEN), 6200),
             Run("regen_off", "tt", 100, cold_writes(23, COLD), 6201)]
    cases.append(Case("regen_request", regen, judge_regen))
    return cases


def judge_jump(results, runs, band):
    result = results[0]
    relock_us = (result["relock_cycle"] - JUMP_CYCLE) * 4e-3 if result["relock_cycle"] > 0 else -1
    good = (result["lol_events"] >= 1 and result["first_lol"] > JUMP_CYCLE and result["lock"] == 1
            and 0 < relock_us <= LOCK_LIMIT_US and abs(result["band"] - (band - JUMP_BANDS)) <= 1
            and result["cal_fail"] == 0 and result["en_unlocked"] == 0)
    return good, ("loss of lock %d cycles after the jump, relock %.3f us after it, band %d to %d"
                  % (result["first_lol"] - JUMP_CYCLE, relock_us, band, result["band"]))


def judge_held(results, runs, band):
    result = results[0]
    good = (result["lol_events"] >= 1 and status(result, LOSS_SEEN) and result["band"] == band
            and result["search_cycle"] < JUMP_CYCLE and result["lock"] == 0
            and result["en_req"] == 0)
    return bool(good), ("loss of lock seen %d, band held %d, lock %d, gate %d"
                        % (status(result, LOSS_SEEN), result["band"], result["lock"],
                           result["en_req"]))


def loss_of_lock_cases(models):
    """The DCO jumps by three bands after lock."""
    cases = []
    for key, model in models.items():
        band = model.nearest_band(target_period(model, 23))
        jump = "jump=%d:%r" % (JUMP_CYCLE, JUMP_BANDS * model.band_step(band))
        run = Run("jump_%s" % key, key, JUMP_CYCLE + 1100, cold_writes(23), 7000, extra=[jump])
        cases.append(Case("loss_of_lock_%s" % key, [run], partial(judge_jump, band=band)))
        if key == "tt":
            held = Run("jump_held", key, JUMP_CYCLE + 600, cold_writes(23, COLD | HOLD), 7100,
                       extra=[jump])
            cases.append(Case("loss_of_lock_held", [held], partial(judge_held, band=band)))
    return cases


def judge_hold(results, runs, noise_ps):
    good = [locked_right(result) and result["locked_cycles"] >= HOLD_CYCLES
            and result["lock_drops"] == 0 for result in results]
    longest = max(range(len(results)), key=lambda index: results[index]["longest_locked"])
    raises = sum(result["raises_locked"] for result in results)
    locked = sum(result["locked_cycles"] for result in results)
    return all(good), ("held %d cycles at least, lol %d, longest run %d at N = %d, "
                       "raises %d (%.2f a 1e5 locked cycles), noise %.2f ps"
                       % (min(result["locked_cycles"] for result in results),
                          sum(result["lol_events"] for result in results),
                          results[longest]["longest_locked"], runs[longest].tag["n"], raises,
                          1e5 * raises / locked, noise_ps))


def hold_cases(models):
    """Locked holds with the ring noise at its estimate, every N, and doubled at three N."""
    cases = []
    for key, model in models.items():
        for scale in NOISE_SCALES:
            divides = DIVIDES if scale == 1 else STEP_DIVIDES
            label = "" if scale == 1 else "_x%g" % scale
            runs = [Run("hold_%s%s_n%d" % (key, label, n), key, 1000 + HOLD_CYCLES, cold_writes(n),
                        8000 + n + int(100 * scale), extra=["noise_scale=%r" % scale],
                        tag={"n": n})
                    for n in divides]
            cases.append(Case("noisy_hold_%s%s" % (key, label), runs,
                              partial(judge_hold, noise_ps=scale * model.timing["noise_ps"])))
    return cases


# ---------------------------------------------------------------------------
# Disturbances after lock
# ---------------------------------------------------------------------------

def lsb_ps(model, n):
    """Period step of one fine LSB in the band nearest the target."""
    return abs(model.bands[model.nearest_band(target_period(model, n))][1])


def gear_after(result):
    if result["mark_search"]:
        return "search"
    if result["mark_middle"]:
        return "middle"
    return "track"


def back_in_lock_us(result):
    """Time from the disturbance to the last return of lock, 0 if lock held."""
    if result["mark_drops"] == 0:
        return 0.0
    if result["mark_relock"] < 0 or result["lock"] != 1:
        return -1.0
    return (result["mark_relock"] - AFTER_LOCK_CYCLE) * 4e-3


def return_text(result):
    if result["mark_return"] < 0:
        return "still raised"
    return "back in tracking at cycle %d (%.3f us)" % (result["mark_return"],
                                                      result["mark_return"] * 4e-3)


def judge_step_held(results, runs):
    """Worked off in lock: no slip, gate open throughout, back in tracking within 2 us."""
    result = results[0]
    good = (result["mark_locked"] == 1 and locked_on_frequency(result)
            and result["mark_drops"] == 0 and result["mark_slips"] == 0
            and result["slips_reg"] == 0 and result["mark_gate_shut"] == 0
            and result["mark_fail"] == 0 and 0 <= result["mark_return"] <= RETURN_CYCLES)
    return bool(good), ("peak phase %.0f ps, raises %d, %s, drops %d, slips %d, gate shut %d "
                        "cycles, %+.1f ppm"
                        % (result["mark_peak_phase_ps"], result["mark_raises"], return_text(result),
                           result["mark_drops"], result["mark_slips"], result["mark_gate_shut"],
                           result["error_ppm"]))


def judge_step(results, runs):
    """May slip; a slip must drop lock, and the loop ends locked on frequency."""
    result = results[0]
    good = (result["mark_locked"] == 1 and locked_on_frequency(result)
            and result["mark_fail"] == 0
            and (result["mark_slips"] == 0 or result["mark_drops"] >= 1))
    return bool(good), ("peak phase %.0f ps, raises %d, drops %d, gear %s, slips %d (register %d), "
                        "pull-ins %d, band moves %d, back in lock %.3f us, %+.1f ppm"
                        % (result["mark_peak_phase_ps"], result["mark_raises"],
                           result["mark_drops"], gear_after(result), result["mark_slips"],
                           result["slips_reg"], result["pull_ins"], result["band_moves"],
                           back_in_lock_us(result), result["error_ppm"]))


def step_cases(models):
    """Frequency steps after lock, both signs, every corner and three N."""
    cases = []
    for key, model in models.items():
        for n in STEP_DIVIDES:
            for size in STEP_LSB + STEP_SLIP_LSB:
                for sign in (1, -1):
                    label = "%s%g" % (side(sign), size)
                    period = -sign * size * lsb_ps(model, n)
                    run = Run("step_%s_n%d_%s" % (key, n, label), key,
                              AFTER_LOCK_CYCLE + STEP_RUN_CYCLES, cold_writes(n),
                              11000 + 100 * n + int(10 * size) + (sign > 0),
                              extra=["jump=%d:%r" % (AFTER_LOCK_CYCLE + 1, period),
                                     "mark=%d" % AFTER_LOCK_CYCLE])
                    judge = judge_step_held if size in STEP_LSB else judge_step
                    cases.append(Case("step_%s_n%d_%s" % (key, n, label), [run], judge))
    return cases


def moves(result):
    """(cycle, landing error in fine codes) of each band move in the tracking gears."""
    text = result["moves"]
    if text == "none":
        return []
    found = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 2:
            raise BenchError("garbled band move %r" % item)
        try:
            found.append((int(parts[0]), float(parts[1])))
        except ValueError:
            raise BenchError("garbled band move %r" % item) from None
    return found


def checked(result, names):
    """The named figures of one result, each present and a finite number."""
    values = {}
    for name in names:
        value = result.get(name)
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value)):
            raise BenchError("%s missing or garbled in a result (%r)" % (name, value))
        values[name] = value
    return values


DRIFT_FIGURES = ("cycles", "lock", "error_ppm", "cal_fail", "en_unlocked", "mark_locked",
                 "mark_drops", "mark_search", "mark_middle", "mark_slips", "mark_gate_shut",
                 "mark_raises", "mark_peak_phase_ps", "band_moves", "band", "fine", "settled",
                 "settle_cycles", "end_lock", "end_raised", "end_error_ppm")


def settled_text(figures):
    """Settling past the run's own cycles, and the state where those ended."""
    if figures["settle_cycles"] == 0 and figures["settled"] == 1:
        return "settled"
    return ("%s after %d more cycles (at cycle %d %s%s, %+.1f ppm)"
            % ("settled" if figures["settled"] == 1 else "unsettled", figures["settle_cycles"],
               figures["cycles"] - figures["settle_cycles"],
               "locked" if figures["end_lock"] == 1 else "unlocked",
               " and raised" if figures["end_raised"] == 1 else "", figures["end_error_ppm"]))


def judge_drift(results, runs):
    """Held in lock through every band move, and settled on frequency at the end."""
    result = results[0]
    figures = checked(result, DRIFT_FIGURES)
    landed = [residual for _, residual in moves(result)]
    good = (figures["mark_locked"] == 1 and locked_on_frequency(figures)
            and figures["mark_drops"] == 0 and figures["mark_search"] == 0
            and figures["mark_slips"] == 0 and figures["mark_gate_shut"] == 0
            and figures["band_moves"] >= 1 and figures["settled"] == 1)
    return bool(good), ("band moves %d landing %s codes, peak phase %.0f ps, raises %d, drops %d, "
                        "gear %s, slips %d, %s, %+.1f ppm, band %d fine %d"
                        % (figures["band_moves"], " ".join("%+.1f" % value for value in landed)
                           or "-", figures["mark_peak_phase_ps"], figures["mark_raises"],
                           figures["mark_drops"], gear_after(figures), figures["mark_slips"],
                           settled_text(figures), figures["error_ppm"], figures["band"],
                           figures["fine"]))


def drift_miss(results, runs):
    """Why a drift at a gain beyond the table's ±10 % missed, in a line."""
    figures = checked(results[0], DRIFT_FIGURES)
    landed = [abs(residual) for _, residual in moves(results[0])]
    recovery = {"search": "back through a band search", "middle": "back through a pull-in",
                "track": "no pull-in"}
    return ("gain x%g, band moves landing up to %.0f codes off, slips %d, drops of lock %d, "
            "%s, ends %s, %s, %+.1f ppm"
            % (runs[0].tag["gain"], max(landed, default=0.0), figures["mark_slips"],
               figures["mark_drops"], recovery[gear_after(figures)],
               "locked" if figures["lock"] == 1 else "unlocked", settled_text(figures),
               figures["error_ppm"]))


def drift_cases(models):
    """The DCO drifts over the whole fine range in DRIFT_CYCLES, held in lock.

    The bank's gain is scaled against the band table, so that each move
    lands off by the table's error. The runs go on after the drift until
    lock has been held in the tracking gear over the span of the frequency
    figure, so that a raise under way at their end finishes first. A miss
    at a wide gain is listed, not failed, unless it ends in a false lock.
    """
    cases = []
    for key, model in models.items():
        for gain in GAINS + WIDE_GAINS:
            for sign in (1, -1):
                period = -sign * FINE_CODES * gain * lsb_ps(model, 23)
                name = "drift_%s_x%g_%s" % (key, gain, "faster" if sign > 0 else "slower")
                run = Run(name, key, AFTER_LOCK_CYCLE + DRIFT_CYCLES + 500, cold_writes(23),
                          12000 + sign + int(round(100 * gain)),
                          extra=["drift=%d:%d:%r" % (AFTER_LOCK_CYCLE, DRIFT_CYCLES, period),
                                 "mark=%d" % AFTER_LOCK_CYCLE, "gain=%r" % gain,
                                 "settle=%d" % DRIFT_SETTLE],
                          tag={"gain": gain})
                cases.append(Case(name, [run], judge_drift,
                                  miss=drift_miss if gain in WIDE_GAINS else None))
    return cases


def judge_cross(results, runs):
    result = results[0]
    landed = moves(result)
    good = (len(landed) == 2 and result["mark_locked"] == 1 and locked_on_frequency(result)
            and result["mark_drops"] == 0 and result["mark_search"] == 0
            and result["mark_gate_shut"] == 0 and abs(landed[-1][1]) <= MOVE_RESIDUAL)
    return bool(good), ("%d moves landing %s codes (the second within %g), learned %s, "
                        "raises %d, drops %d, gear %s, %+.1f ppm"
                        % (len(landed), " ".join("%+.1f" % value for _, value in landed) or "-",
                           MOVE_RESIDUAL, learned_text(result), result["mark_raises"],
                           result["mark_drops"], gear_after(result), result["error_ppm"]))


def learned_text(result):
    """Learned corrections of the band pairs above and below the last band."""
    words = []
    for name, key in (("up", "step_up_reg"), ("down", "step_down_reg")):
        value = int(result[key])
        if value & 0x8000:
            correction = value & 0x1ff
            words.append("%s %+d" % (name, correction - 512 if correction & 0x100 else correction))
        else:
            words.append("%s none" % name)
    return ", ".join(words)


def cross_cases(models):
    """A drift up across one band move and back down across the same pair.

    The loop locks at the centre of a band, drifts CROSS_PAST codes past
    the upper trigger, and then back to CROSS_BELOW codes under the lower
    trigger of the band above, so that the second move uses the step that
    the first one learned.
    """
    moves_table = table_moves()
    margin = sequencer_parameter("MOVE_MARGIN")
    cases = []
    for key, model in models.items():
        n = 23
        offset, band = residual_offset(model, n, 0.0)
        for gain in GAINS:
            step = moves_table[band][0] / gain
            up = FINE_CODES - margin - MID_CODE + CROSS_PAST
            down = MID_CODE + up - step - margin + CROSS_BELOW
            lsb = gain * abs(model.bands[band][1])
            up_cycles = int(CROSS_SLOWER * DRIFT_CYCLES * up / FINE_CODES)
            down_cycles = int(CROSS_SLOWER * DRIFT_CYCLES * down / FINE_CODES)
            name = "cross_twice_%s_x%g" % (key, gain)
            run = Run(name, key, AFTER_LOCK_CYCLE + up_cycles + down_cycles + 2000,
                      cold_writes(n), 12500 + int(100 * gain), offset=offset,
                      extra=["drift=%d:%d:%r" % (AFTER_LOCK_CYCLE, up_cycles, up * lsb),
                             "drift=%d:%d:%r" % (AFTER_LOCK_CYCLE + up_cycles, down_cycles,
                                                 -down * lsb),
                             "mark=%d" % AFTER_LOCK_CYCLE, "gain=%r" % gain])
            cases.append(Case(name, [run], judge_cross))
    return cases


def injected(result):
    """(cycle, locked, cycles to the lock drop) of each injected count."""
    text = result["injected"]
    if text == "none":
        return []
    return [tuple(int(value) for value in item.split(":")) for item in text.split(",")]


def judge_injected(results, runs):
    result = results[0]
    record = injected(result)
    locked = [(cycle, drop) for cycle, was_locked, drop in record if was_locked]
    caught = [0 <= drop <= SLIP_DROP_CYCLES for _, drop in locked]
    good = (len(record) == runs[0].tag["slips"] and locked and all(caught)
            and locked_on_frequency(result))
    return bool(good), ("%d of %d slips in lock, lock dropped after %s cycles, register %d, "
                        "pull-ins %d, gear %s, back in lock %.3f us"
                        % (len(locked), len(record),
                           " ".join(str(drop) for _, drop in locked) or "-",
                           result["slips_reg"], result["pull_ins"], gear_after(result),
                           back_in_lock_us(result)))


def injected_slip_cases(models):
    """One FB count added in lock, and one every SLIP_EVERY cycles."""
    cases = []
    for key in models:
        once = Run("inject_once_%s" % key, key, AFTER_LOCK_CYCLE + 2500, cold_writes(23), 13000,
                   extra=["slip=%d:1" % (AFTER_LOCK_CYCLE + 1), "mark=%d" % AFTER_LOCK_CYCLE],
                   tag={"slips": 1})
        cases.append(Case("slip_once_%s" % key, [once], judge_injected))
        every = ["slip=%d:1" % (AFTER_LOCK_CYCLE + 1 + SLIP_EVERY * k) for k in range(SLIP_COUNT)]
        repeated = Run("inject_every_%s" % key, key,
                       AFTER_LOCK_CYCLE + SLIP_EVERY * SLIP_COUNT + 3000, cold_writes(23), 13100,
                       extra=every + ["mark=%d" % AFTER_LOCK_CYCLE], tag={"slips": SLIP_COUNT})
        cases.append(Case("slip_every_%d_%s" % (SLIP_EVERY, key), [repeated], judge_injected))
    return cases


# ---------------------------------------------------------------------------
# Band moves planned from the model's own curves
# ---------------------------------------------------------------------------

def table_moves():
    """{band: (move_up, move_down)} from rtl/band_table.sv."""
    text = (RTL / "band_table.sv").read_text()
    found = re.findall(r"6'd(\d+):\s+begin .*?move_up = 10'd(\d+);\s+move_down = 10'd(\d+);", text)
    moves = {int(band): (int(up), int(down)) for band, up, down in found}
    if sorted(moves) != list(range(BANDS)):
        raise BenchError("rtl/band_table.sv has no move columns for every band")
    return moves


def sequencer_parameter(name):
    text = (RTL / "sequencer.sv").read_text()
    found = re.search(r"parameter int\s+%s\s*=\s*(\d+)" % name, text)
    if not found:
        raise BenchError("no parameter %s in rtl/sequencer.sv" % name)
    return int(found[1])


def move_plan(model, moves, margin, hysteresis):
    """Worst residual and clearance of the band moves at the bands in use.

    The bands in use are those nearest the targets of N = 20 to 26 and one
    either side. A move up leaves band b at the upper trigger and lands in
    b + 1, a move down the reverse, each on the model's own curves.
    """
    high, low = FINE_CODES - margin, margin - 1
    bands = set()
    for n in DIVIDES:
        nearest = model.nearest_band(target_period(model, n))
        bands.update(band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band < BANDS)
    residual, clearance = 0.0, FINE_CODES
    for band in sorted(bands):
        a, b, _ = model.bands[band]
        if band + 1 < BANDS:
            a_up, b_up, _ = model.bands[band + 1]
            landing = (a + b * high - a_up) / b_up
            residual = max(residual, abs(high - moves[band][0] - landing))
            clearance = min(clearance, FINE_CODES - 2 * margin - moves[band][0])
        if band > 0:
            a_down, b_down, _ = model.bands[band - 1]
            landing = (a + b * low - a_down) / b_down
            residual = max(residual, abs(low + moves[band][1] - landing))
            clearance = min(clearance, FINE_CODES - 2 * margin - moves[band][1])
    return sorted(bands), residual, clearance - hysteresis


def move_plan_cases(models):
    moves = table_moves()
    margin = sequencer_parameter("MOVE_MARGIN")
    hysteresis = sequencer_parameter("MOVE_HYSTERESIS")
    cases = []
    for key, model in models.items():
        bands, residual, spare = move_plan(model, moves, margin, hysteresis)

        def judge(results, runs, bands=bands, residual=residual, spare=spare):
            return (residual < MOVE_RESIDUAL and spare >= 0,
                    "bands %d to %d, worst residual %.2f fine codes, landing %d codes clear "
                    "beyond the hysteresis" % (bands[0], bands[-1], residual, spare))

        cases.append(Case("band_move_plan_%s" % key, [], judge))
    return cases


def all_cases(models):
    return (cold_cases(models) + residual_cases(models) + slip_cases(models)
            + fine_residual_cases(models) + far_band_cases(models) + shift_cases(models)
            + out_of_range_cases(models) + register_cases(models) + loss_of_lock_cases(models)
            + hold_cases(models) + step_cases(models) + drift_cases(models)
            + cross_cases(models) + injected_slip_cases(models) + move_plan_cases(models))


# ---------------------------------------------------------------------------
# Run-length statistics of the noisy locked loop
# ---------------------------------------------------------------------------

def rtl_parameter(name, source="lock_detect.sv"):
    text = (RTL / source).read_text()
    found = re.search(r"parameter int %s\s*=\s*(\d+)" % name, text)
    if not found:
        raise BenchError("no parameter %s in rtl/%s" % (name, source))
    return int(found[1])


def histogram(text):
    counts = {}
    if text != "none":
        for item in text.split(","):
            length, count = item.split(":")
            counts[int(length)] = int(count)
    return counts


def statistics(binary, models, parameters, noise_scale=1.0):
    runs = [Run("runs_%s_n%d" % (key, n), parameters[key], 1000 + STATISTICS_CYCLES, cold_writes(n),
                100 + n, extra=["histogram=1", "record_from=1000", "noise_scale=%r" % noise_scale])
            for key in models for n in DIVIDES]
    results = run_harness(binary, runs)
    lock_run, raise_run = rtl_parameter("LOCK_RUN"), rtl_parameter("RAISE_RUN", "gear_raise.sv")
    print("# run limits: lock %d (rtl/lock_detect.sv), raise %d (rtl/gear_raise.sv)"
          % (lock_run, raise_run))
    print("# ring noise at %g times each corner's estimate" % noise_scale)
    print("# runs over a limit, in a 64-cycle lock window or 1e5 locked cycles: counted (>16),")
    print("# or extrapolated from an exponential fit to the tail of runs of 20 and more")
    print("%-8s %8s %7s %4s %6s %5s %5s %7s %8s %9s %9s %9s"
          % ("run", "cycles", "runs", "max", ">=30", ">=40", ">=50", "e-fold", ">16/win", "lock/win",
             ">48/1e5", "raise/1e5"))
    for run in runs:
        counts = histogram(results[run.name]["histogram"])
        if not counts:
            raise BenchError("%s recorded no runs in lock" % run.name)
        cycles = sum(length * count for length, count in counts.items())

        def at_least(limit):
            return sum(count for length, count in counts.items() if length >= limit)

        tail = [(length, math.log(at_least(length))) for length in range(20, max(counts) + 1)
                if at_least(length) >= 5]
        if len(tail) < 3:
            raise BenchError("%s has too short a tail to fit" % run.name)
        mean_x = sum(x for x, _ in tail) / len(tail)
        mean_y = sum(y for _, y in tail) / len(tail)
        slope = (sum((x - mean_x) * (y - mean_y) for x, y in tail)
                 / sum((x - mean_x) ** 2 for x, _ in tail))

        def over(limit):
            return math.exp(mean_y + slope * (limit + 1 - mean_x)) / cycles

        print("%-8s %8d %7d %4d %6d %5d %5d %7.2f %8.3f %9.2e %9.2e %9.2e"
              % (run.name[5:], cycles, sum(counts.values()), max(counts), at_least(30),
                 at_least(40), at_least(50), -1 / slope, 64 * at_least(17) / cycles,
                 64 * over(lock_run), 1e5 * over(48), 1e5 * over(raise_run)))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def judge_cases(cases, results):
    """Prints each case; returns the failures and the listed misses with their reasons.

    A case that carries a miss reason is listed when it fails, apart from the
    failures, unless one of its runs ends in a false lock.
    """
    failures, misses = 0, []
    for case in cases:
        case_results = [results[run.name] for run in case.runs]
        passed, figure = case.judge(case_results, case.runs)
        print("%-28s = %d   %s" % (case.name, passed, figure))
        if passed:
            continue
        if case.miss and not any(false_lock(result) for result in case_results):
            misses.append((case.name, case.miss(case_results, case.runs)))
        else:
            failures += 1
    return failures, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop logic bench and reset test.")
    parser.add_argument("--cases", type=Path, default=None,
                        help="folder of model_tt.txt, model_ss.txt and model_ff.txt "
                             "(default: $%s, else tests/cases)" % CASES_VARIABLE)
    parser.add_argument("--statistics", action="store_true",
                        help="run lengths over %d locked cycles at each corner and N"
                             % STATISTICS_CYCLES)
    parser.add_argument("--noise-scale", type=float, default=1.0,
                        help="ring noise of the statistics runs against each corner's estimate")
    parser.add_argument("--reset", action="store_true", help="the reset test alone")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    cases_folder = args.cases or Path(os.environ.get(CASES_VARIABLE) or CASES_FOLDER)
    try:
        start = child_cpu()
        unknown = reset_test(folder)
        print("reset_unknown_outputs = %d" % unknown)
        print("cpu_seconds_reset = %.2f" % (child_cpu() - start))
        if args.reset:
            print("cpu_seconds = %.2f" % bench_cpu())
            return 1 if unknown else 0

        models = load_models(cases_folder)
        parameters = {}
        for key, model in models.items():
            print("# %s parameters from %s" % (model.corner, model.path))
            parameters[key] = str(folder / ("parameters_%s.txt" % key))
            Path(parameters[key]).write_text(parameter_text(model))

        start = child_cpu()
        binary = build_harness(folder)
        print("cpu_seconds_build = %.2f" % (child_cpu() - start))
        if args.statistics:
            statistics(binary, models, parameters, args.noise_scale)
            print("cpu_seconds = %.2f" % bench_cpu())
            return 0

        cases = all_cases(models)
        runs = [run for case in cases for run in case.runs]
        for run in runs:
            run.model = parameters[run.model]
        start = child_cpu()
        results = run_harness(binary, runs)
        cases_cpu = child_cpu() - start
    except BenchError as error:
        print("logic bench cannot run: %s" % error, file=sys.stderr)
        return 1

    try:
        failures, misses = judge_cases(cases, results)
    except BenchError as error:
        print("logic bench cannot judge its results: %s" % error, file=sys.stderr)
        return 1
    false_locks = [run.name for run in runs if false_lock(results[run.name])]
    for name in false_locks:
        print("# false lock: %s ends locked %+.1f ppm off" % (name, results[name]["error_ppm"]))
    for name, reason in misses:
        print("# listed miss: %s, %s" % (name, reason))
    print("cases = %d" % len(cases))
    print("failures = %d" % failures)
    print("drift_misses = %d" % len(misses))
    print("false_locks = %d" % len(false_locks))
    print("runs = %d" % len(runs))
    print("cpu_seconds_cases = %.2f" % cases_cpu)
    print("cpu_seconds = %.2f" % bench_cpu())
    return 0


if __name__ == "__main__":
    sys.exit(main())
