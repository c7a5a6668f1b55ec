# ===========================================================================
# test_line.py   RC ladder reader and Elmore delay
# ===========================================================================
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from mamspineclock.line import evaluate, line_rc, read_ladder

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
SPINE_LINE = HERE.parent / "blocks" / "spine_line.sp"


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("12.5", 12.5),
    ("5f", 5e-15),
    ("2meg", 2e6),
    ("3m", 3e-3),
    ("4.7kohm", 4.7e3),
    ("{12.5*rscale}", 25.0),
    ("{5f*cscale}", 2.5e-15),
    ("{ (1p + 1p) / 2 * cscale }", 0.5e-12),
    ("{-2*rscale}", -4.0),
])
def test_evaluate(text, expected):
    assert evaluate(text, {"rscale": 2.0, "cscale": 0.5}) == pytest.approx(expected, rel=1e-12)


def test_evaluate_rejects_unknown_names_and_calls():
    with pytest.raises(ValueError, match="unknown parameter"):
        evaluate("{10*rwire}", {"rscale": 1.0})
    with pytest.raises(ValueError, match="unsupported"):
        evaluate("{abs(rscale)}", {"rscale": 1.0})


# ---------------------------------------------------------------------------
# Hand-written tree
# ---------------------------------------------------------------------------

def test_tree_at_unit_scale():
    ladder = read_ladder(CASES / "ladder_tree.sp", "tree_line")
    assert ladder.ports == ["in", "out", "gnd"]
    assert len(ladder.resistors) == 4 and len(ladder.capacitors) == 5
    result = line_rc(ladder, "in", "out", ground=["gnd"])
    assert result.resistance == pytest.approx(350.0, rel=1e-12)
    assert result.capacitance == pytest.approx(11e-15, rel=1e-12)
    assert result.elmore == pytest.approx(2.6e-12, rel=1e-12)


def test_tree_scaled():
    ladder = read_ladder(CASES / "ladder_tree.sp", "tree_line", rscale=2.0, cscale=0.5)
    result = line_rc(ladder, "in", "out", ground=["gnd"])
    assert result.resistance == pytest.approx(500.0, rel=1e-12)
    assert result.capacitance == pytest.approx(9e-15, rel=1e-12)
    assert result.elmore == pytest.approx(3.2e-12, rel=1e-12)


def test_tree_to_the_stub():
    ladder = read_ladder(CASES / "ladder_tree.sp", "tree_line")
    result = line_rc(ladder, "in", "stub", ground=["gnd"])
    assert result.resistance == pytest.approx(1100.0, rel=1e-12)
    assert result.elmore == pytest.approx(2.0e-12, rel=1e-12)


def test_subcircuit_is_picked_by_whole_name():
    ladder = read_ladder(CASES / "ladder_tree.sp", "tree_line_short")
    assert line_rc(ladder, "in", "out", ground=["gnd"]).elmore == pytest.approx(10e-15)


# ---------------------------------------------------------------------------
# Faulty netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("subckt, message", [
    ("with_transistor", "not an R or C element"),
    ("with_unknown", "unknown parameter"),
    ("without_ends", "no .ends"),
    ("absent_line", "no subcircuit"),
])
def test_faulty_netlist_is_rejected(subckt, message):
    with pytest.raises(ValueError, match=message):
        read_ladder(CASES / "ladder_faults.sp", subckt)


@pytest.mark.parametrize("subckt, message", [
    ("with_coupling", "not between a line node and ground"),
    ("with_island", "floats"),
])
def test_faulty_topology_is_rejected(subckt, message):
    ladder = read_ladder(CASES / "ladder_faults.sp", subckt)
    with pytest.raises(ValueError, match=message):
        line_rc(ladder, "a", "b")


def test_missing_file():
    with pytest.raises(ValueError, match="no such file"):
        read_ladder(CASES / "absent.sp", "tree_line")


# ---------------------------------------------------------------------------
# Spine line leaf
# ---------------------------------------------------------------------------

# 20 segments, each a 12.5 ohm resistor with its 5 fF at the far node, give an
# Elmore delay of 12.5 * 5f * (1 + 2 + ... + 20).
SEGMENTS = 20
SPINE_ELMORE = 12.5 * 5e-15 * SEGMENTS * (SEGMENTS + 1) / 2


@pytest.mark.parametrize("rscale, cscale", [(1.0, 1.0), (1.2, 1.2), (0.8, 0.8), (2.0, 1.0)])
def test_spine_line(rscale, cscale):
    ladder = read_ladder(SPINE_LINE, "spine_line", rscale=rscale, cscale=cscale)
    result = line_rc(ladder, "a", "b")
    assert result.resistance == pytest.approx(250.0 * rscale, rel=1e-12)
    assert result.capacitance == pytest.approx(100e-15 * cscale, rel=1e-12)
    assert result.elmore == pytest.approx(SPINE_ELMORE * rscale * cscale, rel=1e-12)


def test_spine_line_doubled_wire_load():
    ladder = read_ladder(SPINE_LINE, "spine_line", wire=2.0)
    result = line_rc(ladder, "a", "b")
    assert result.resistance == pytest.approx(500.0, rel=1e-12)
    assert result.capacitance == pytest.approx(200e-15, rel=1e-12)
    assert result.elmore == pytest.approx(4 * SPINE_ELMORE, rel=1e-12)


def test_spine_line_elmore_matches_ngspice(tmp_path):
    """Low-frequency group delay of the open line equals its Elmore delay."""
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "line.sp").write_text(
        "spine line group delay\n"
        ".param rscale=1.2 cscale=0.8 wire=1\n"
        ".include %s\n"
        "V1 a 0 DC 0 AC 1\n"
        "X1 a b 0 spine_line\n"
        ".control\n"
        "ac lin 1 1meg 1meg\n"
        "let delay = -ph(v(b)) / (2 * pi * 1e6)\n"
        "echo \"delay = $&delay\"\n"
        ".endc\n"
        ".end\n" % SPINE_LINE)
    result = subprocess.run(["ngspice", "-b", "line.sp"], cwd=tmp_path, check=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("delay = ")]
    assert lines, result.stdout
    simulated = float(lines[-1].split("=")[1])
    assert math.isclose(simulated, SPINE_ELMORE * 1.2 * 0.8, rel_tol=1e-4)
