# ===========================================================================
# line.py   RC ladder totals and Elmore delay
# ===========================================================================
import ast
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

GROUND = ("0", "gnd", "vss")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![A-Za-z_0-9.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)
TOKEN = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


@dataclass
class Ladder:
    name: str
    ports: list
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


@dataclass
class LineRC:
    resistance: float
    capacitance: float
    elmore: float


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def _number(match):
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return repr(value * SUFFIX.get(suffix, 1.0))


def evaluate(text, parameters):
    """Value of a SPICE number or {expression} with the given parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1].strip()
    source = NUMBER.sub(_number, text)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise ValueError("cannot read value '%s'" % text) from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in parameters:
                raise ValueError("unknown parameter '%s' in '%s'" % (node.id, text))
            return parameters[key]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError("unsupported expression '%s'" % text)

    return walk(tree)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def _statements(path):
    """Logical lines with comments removed and continuations joined."""
    result = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not result:
                raise ValueError("%s: continuation with nothing before it" % path)
            result[-1] += " " + line.lstrip()[1:]
        else:
            result.append(line.strip())
    return result


def _parameters(tokens, parameters):
    # First definition wins, so the caller's rscale, cscale and wire override a
    # .param of the same name in the file.
    text = " ".join(tokens)
    for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text):
        parameters.setdefault(name.lower(), evaluate(value, parameters))


def read_ladder(path, subckt, rscale=1.0, cscale=1.0, wire=1.0):
    """R and C elements of one subcircuit, values evaluated at a wire-load scale."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("%s: no such file" % path)
    parameters = {"rscale": float(rscale), "cscale": float(cscale), "wire": float(wire)}
    ladder = None
    for statement in _statements(path):
        tokens = TOKEN.findall(statement)
        keyword = tokens[0].lower()

        # file-level parameters and the wanted subcircuit
        if ladder is None:
            if keyword == ".param":
                _parameters(tokens[1:], parameters)
            elif keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == subckt.lower():
                ports = [token for token in tokens[2:] if "=" not in token
                         and token.lower() != "params:"]
                ladder = Ladder(tokens[1], ports)
                _parameters([token for token in tokens[2:] if "=" in token], parameters)
            continue

        # body
        if keyword.startswith(".ends"):
            return ladder
        if keyword == ".param":
            _parameters(tokens[1:], parameters)
            continue
        if len(tokens) < 4 or keyword[0] not in "rc":
            raise ValueError("%s: '%s' in %s is not an R or C element"
                             % (path, tokens[0], ladder.name))
        value = tokens[3]
        value = value.split("=", 1)[1] if re.match(r"^[rc]\s*=", value, re.I) else value
        element = (tokens[0], tokens[1], tokens[2], evaluate(value, parameters))
        (ladder.resistors if keyword[0] == "r" else ladder.capacitors).append(element)
    if ladder is None:
        raise ValueError("%s: no subcircuit '%s'" % (path, subckt))
    raise ValueError("%s: subcircuit '%s' has no .ends" % (path, subckt))


# ---------------------------------------------------------------------------
# Totals and Elmore delay
# ---------------------------------------------------------------------------

def line_rc(ladder, source="a", sink="b", ground=GROUND):
    """Total R and C and the Elmore delay from source to sink.

    The source is driven by an ideal step and every node but the source
    is left open, so the resistance is the one seen between source and
    sink and the delay is the first moment of the sink's step response.
    """
    ground = {name.lower() for name in ground}
    source, sink = source.lower(), sink.lower()

    # nodes
    nodes = []
    for _, first, second, _ in ladder.resistors:
        for node in (first.lower(), second.lower()):
            if node in ground:
                raise ValueError("resistor to ground at '%s', not a line" % node)
            if node != source and node not in nodes:
                nodes.append(node)
    for name, first, second, _ in ladder.capacitors:
        if (first.lower() in ground) == (second.lower() in ground):
            raise ValueError("capacitor %s is not between a line node and ground" % name)
    if sink not in nodes:
        raise ValueError("no resistive path touches '%s'" % sink)
    index = {node: position for position, node in enumerate(nodes)}

    # conductance matrix with the source held
    conductance = np.zeros((len(nodes), len(nodes)))
    for name, first, second, ohms in ladder.resistors:
        if ohms <= 0:
            raise ValueError("resistor %s has value %g" % (name, ohms))
        ends = [index.get(node.lower()) for node in (first, second)]
        for here in ends:
            if here is not None:
                conductance[here, here] += 1 / ohms
        if None not in ends:
            conductance[ends[0], ends[1]] -= 1 / ohms
            conductance[ends[1], ends[0]] -= 1 / ohms

    # capacitance at each node
    load = np.zeros(len(nodes))
    total = 0.0
    for name, first, second, farads in ladder.capacitors:
        node = second.lower() if first.lower() in ground else first.lower()
        total += farads
        if node == source:
            continue
        if node not in index:
            raise ValueError("capacitor %s sits on '%s', which no resistor reaches" % (name, node))
        load[index[node]] += farads

    try:
        transfer = np.linalg.solve(conductance, np.column_stack([load, np.eye(len(nodes))[index[sink]]]))
    except np.linalg.LinAlgError:
        raise ValueError("part of the ladder floats, not connected to '%s'" % source) from None
    elmore = transfer[index[sink], 0]
    resistance = transfer[index[sink], 1]
    return LineRC(resistance=resistance, capacitance=total, elmore=elmore)
