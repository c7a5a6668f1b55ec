# ===========================================================================
# farend.py   far-end clock of the spine in a loop run
# ===========================================================================
from pathlib import Path

import numpy as np

from mamspineclock import measure, waveform

# DCO output, true gate output and the two far-end lines, as the loop deck names them
VECTORS = ("v(out)", "v(gp)", "v(fp)", "v(fn)")
EDGE_NAMES = ("dco", "gate", "far_rise", "far_fall")

# Edges of the far end just after the gate opens, left out of every figure
SKIP_EDGES = 4


class FarEndError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def differential_edges(time, plus, minus, edge="rise"):
    """Interpolated zero crossings of plus - minus."""
    time = np.asarray(time, dtype=float)
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.shape != minus.shape:
        raise FarEndError("the two far-end lines have %d and %d points" % (len(plus), len(minus)))
    return measure.crossings(time, plus - minus, 0.0, edge)


def gate_open_time(time, gated, level):
    """First rising crossing of the gate output, the moment the gate opened."""
    rises = measure.crossings(time, gated, level, "rise")
    if len(rises) == 0:
        raise FarEndError("the gate output never rose, the gate did not open")
    return float(rises[0])


def after(edges, start, skip=0):
    """Edges at or after start, the first skip of them dropped."""
    edges = np.asarray(edges, dtype=float)
    return edges[edges >= start][skip:]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def period_jitter(edges, minimum=3):
    """Mean, rms and peak-to-peak of the periods between successive edges (s).

    The rms is taken about the mean period.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < minimum + 1:
        raise FarEndError("%d edges, need %d periods" % (len(edges), minimum))
    periods = np.diff(edges)
    if np.any(periods <= 0) or not np.all(np.isfinite(periods)):
        raise FarEndError("edge times do not increase")
    return {"mean": float(np.mean(periods)), "rms": float(np.std(periods)),
            "pp": float(np.max(periods) - np.min(periods)), "count": len(periods)}


def duty_pct(rises, falls, minimum=3):
    """Mean high time as a share of each whole period, rise to next rise (%).

    Every whole period must hold exactly one fall.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if len(rises) < minimum + 1:
        raise FarEndError("%d rising edges, need %d whole periods" % (len(rises), minimum))
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise FarEndError("%d falling edges between rises at %.6g and %.6g s"
                              % (len(inside), start, stop))
        duties.append(100.0 * (inside[0] - start) / (stop - start))
    return float(np.mean(duties))


def edge_delays(source, target, longest):
    """Delay of each target edge from the last source edge before it (s).

    longest bounds the delay, normally one clock period. A target edge
    with no source edge within it is refused.
    """
    source = np.asarray(source, dtype=float)
    target = np.asarray(target, dtype=float)
    if len(source) == 0 or len(target) == 0:
        raise FarEndError("no edges to pair: %d source, %d target" % (len(source), len(target)))
    index = np.searchsorted(source, target, side="right") - 1
    if np.any(index < 0):
        raise FarEndError("a far-end edge comes before every source edge")
    delays = target - source[index]
    if np.any(delays >= longest):
        raise FarEndError("a far-end edge lies %.4g s after its source edge, limit %.4g s"
                          % (float(np.max(delays)), longest))
    return delays


def switched_count(source, target, start, stop, tail):
    """Far-end edges in [start, stop) and the source edges that should have made them.

    Source edges later than stop - tail cannot reach the far end before
    the run ends and are not counted.
    """
    source = np.asarray(source, dtype=float)
    target = np.asarray(target, dtype=float)
    expected = int(np.sum((source >= start) & (source < stop - tail)))
    seen = int(np.sum((target >= start) & (target < stop)))
    return seen, expected


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def edges_from_wrdata(path, vdd):
    """DCO and gate edges and both far-end differential edges of a run.

    The spine driver inverts, so the far-end differential rises on the
    DCO's falling edge, and the falling DCO edges are kept.
    """
    data = waveform.read_wrdata(path, list(VECTORS), merge_repeats=True)
    time = data["time"]
    return {"dco": measure.crossings(time, data["v(out)"], vdd / 2, "fall"),
            "gate": measure.crossings(time, data["v(gp)"], vdd / 2, "rise"),
            "far_rise": differential_edges(time, data["v(fp)"], data["v(fn)"], "rise"),
            "far_fall": differential_edges(time, data["v(fp)"], data["v(fn)"], "fall")}


def write_edges(path, edges):
    lines = ["%s %.17e\n" % (name, value) for name in EDGE_NAMES for value in edges[name]]
    Path(path).write_text("".join(lines))


def read_edges(path):
    """Edges kept by write_edges. A missing name or a garbled line is refused."""
    path = Path(path)
    if not path.is_file():
        raise FarEndError("no far-end edges in %s" % path)
    edges = {name: [] for name in EDGE_NAMES}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            edges[fields[0]].append(float(fields[1]))
        except (IndexError, KeyError, ValueError):
            raise FarEndError("%s line %d: garbled" % (path, number)) from None
        if len(fields) != 2:
            raise FarEndError("%s line %d: garbled" % (path, number))
    return {name: np.array(values) for name, values in edges.items()}


def spine_figures(edges, stop, period):
    """Gate opening, switching check and far-end clock of one run (s and %).

    The far end must give an edge for every DCO edge that had time to
    reach it after the gate opened, otherwise the spine did not switch.
    """
    opened = edges["gate"]
    if len(opened) == 0:
        raise FarEndError("the gate output never rose, the gate did not open")
    opened = float(opened[0])
    seen, expected = switched_count(edges["dco"], edges["far_rise"], opened, stop, period)
    if expected == 0 or seen < expected:
        raise FarEndError("the far end switched %d times after the gate opened, against %d DCO "
                          "edges" % (seen, expected))
    rises = after(edges["far_rise"], opened, SKIP_EDGES)
    jitter = period_jitter(rises)
    return {"gate_open": opened, "far_edges": seen, "dco_edges": expected,
            "period_mean": jitter["mean"], "period_rms": jitter["rms"],
            "period_pp": jitter["pp"], "periods": jitter["count"],
            "duty_pct": duty_pct(rises, edges["far_fall"]),
            "delay": float(np.mean(edge_delays(edges["dco"], rises, period)))}
