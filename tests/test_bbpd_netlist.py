# ===========================================================================
# test_bbpd_netlist.py   detector netlist loads on the regeneration nodes
# ===========================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "blocks" / "bbpd.sp"
PORTS = {"clk", "d", "early", "late", "vdd", "vss"}


def devices():
    """(name, drain, gate, source, model, fins) of every transistor."""
    rows = []
    for line in NETLIST.read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].startswith("Nm"):
            fins = int(next(item for item in fields if item.startswith("nfin=")).split("=")[1])
            rows.append((fields[0], fields[1], fields[2], fields[3], fields[5], fins))
    return rows


def loads(node, other):
    """Devices gated by node, other than the cross-coupled pair onto other."""
    return sorted((model, fins, drain) for _, drain, gate, _, model, fins in devices()
                  if gate == node and drain != other)


# ---------------------------------------------------------------------------
# Regeneration nodes
# ---------------------------------------------------------------------------

def test_regeneration_nodes_drive_matched_buffers_only():
    left, right = loads("sl", "sr"), loads("sr", "sl")
    assert left and right
    assert [item[:2] for item in left] == [item[:2] for item in right]
    assert len({item[2] for item in left}) == 1
    assert len({item[2] for item in right}) == 1
    assert not {item[2] for item in left + right} & PORTS


# ---------------------------------------------------------------------------
# Local-net loads
# ---------------------------------------------------------------------------

def test_every_internal_node_has_a_load():
    nodes = {node for row in devices() for node in (row[1], row[3])} - {"vdd", "vss"}
    capacitors = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            capacitors[fields[1]] = fields[2:]
    for node in nodes - {"clk", "d"}:
        assert capacitors.get(node) == ["vss", "{0.15f*wire*cscale}"], node
