# ===========================================================================
# limits.py   spec rows of the limits and a run's values
# ===========================================================================
import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NOT_A_NUMBER = "value '{text}' of row {name} is not a number"


class InputError(RuntimeError):
    pass


def plain(value):
    return "%g" % value


@dataclass
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = None
    reason: str = ""
    about: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def applies(self, corner):
        return self.corners is None or corner in self.corners

    def margin(self, value):
        """Distance to the limit in the row's unit, positive when met.

        A row with both bounds takes the nearer one.
        """
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)

    def limit_text(self, write=plain):
        words = []
        if self.low is not None:
            words.append("at least %s" % write(self.low))
        if self.high is not None:
            words.append("at most %s" % write(self.high))
        return " and ".join(words)


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise InputError("%s: no such file" % path)
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError("%s: %s" % (path, error)) from None


def bound(path, entry, side):
    if side not in entry:
        return None
    value = entry[side]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError("%s: row %s has %s = %r, not a number" % (path, entry.get("name"), side, value))
    return float(value)


def spec_rows(path, entries, corners):
    """Rows of the [[spec]] entries of one file, checked against the corner names."""
    rows = []
    for entry in entries:
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise InputError("%s: spec row %r needs a name and a figure BENCH.NAME" % (path, name))
        low, high = bound(path, entry, "min"), bound(path, entry, "max")
        if low is None and high is None:
            raise InputError("%s: row %s has neither min nor max" % (path, name))
        listed = entry.get("corners")
        if listed is not None:
            unknown = [corner for corner in listed if corner not in corners]
            if unknown:
                raise InputError("%s: row %s names corner %s, which is not a [[corner]]"
                                 % (path, name, ", ".join(map(str, unknown))))
            listed = tuple(listed)
        rows.append(Row(name, figure, low, high, entry.get("unit", ""),
                        bool(entry.get("stretch", False)), listed,
                        entry.get("reason", ""), entry.get("about", "")))
    return rows


def check_names(path, rows):
    names = [row.name for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise InputError("%s: row %s given twice" % (path, ", ".join(repeated)))


def read_limits(path):
    """Corner names in order and the spec rows of a limits file."""
    data = read_toml(path)

    corners = []
    for entry in data.get("corner", []):
        if not isinstance(entry.get("name"), str):
            raise InputError("%s: corner without a name" % path)
        corners.append(entry["name"])
    if not corners:
        raise InputError("%s: no [[corner]]" % path)

    rows = spec_rows(path, data.get("spec", []), corners)
    if not rows:
        raise InputError("%s: no [[spec]] row" % path)
    check_names(path, rows)
    return corners, rows


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def parse_where(text, path, number):
    """Corner and settings of a 'where' cell, for example 'tt_0p70v_25c wire=2.0'."""
    words = text.split()
    if not words:
        raise InputError("%s line %d: empty corner" % (path, number))
    settings = {}
    for word in words[1:]:
        key, equals, text = word.partition("=")
        try:
            value = float(text) if key and equals else None
        except ValueError:
            value = None
        if value is None:
            raise InputError("%s line %d: setting '%s' is not KEY=NUMBER" % (path, number, word))
        settings[key] = value
    return words[0], settings


def settings_text(settings):
    return " ".join("%s=%g" % item for item in sorted(settings.items())) or "none"


def read_values(path, corners, rows, settings=None, not_a_number=NOT_A_NUMBER,
                unjudged=False):
    """{(row, corner): value} of a values.csv run with exactly the settings given.

    Every line must name a row of the limits at a corner that judges it,
    with a finite value in the row's unit. With unjudged, a line of a row
    at a corner that does not judge it is left out, as signoff sim writes
    for every row of a bench run at a corner given to it.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError("%s: no such file" % path)
    settings = settings or {}
    known = {row.name: row for row in rows}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise InputError("%s: header is not %s" % (path, ",".join(COLUMNS)))

    values = {}
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(COLUMNS):
            raise InputError("%s line %d: %d cells, expected %d"
                             % (path, number, len(cells), len(COLUMNS)))
        name, where, text, unit, _ = cells
        if name not in known:
            raise InputError("%s line %d: no row %s in the limits" % (path, number, name))
        row = known[name]

        corner, found = parse_where(where, path, number)
        if corner not in corners:
            raise InputError("%s line %d: '%s' is not a corner of the limits" % (path, number, corner))
        if found != settings:
            raise InputError("%s line %d: run at '%s', expected settings %s"
                             % (path, number, where, settings_text(settings)))
        if not row.applies(corner):
            if unjudged:
                continue
            raise InputError("%s line %d: row %s is not judged at %s" % (path, number, name, corner))

        try:
            value = float(text)
        except ValueError:
            message = not_a_number.format(text=text, name=name)
            raise InputError("%s line %d: %s" % (path, number, message)) from None
        if not math.isfinite(value):
            raise InputError("%s line %d: value of row %s is not finite" % (path, number, name))
        if unit != row.unit:
            raise InputError("%s line %d: unit '%s' for row %s, the limits give '%s'"
                             % (path, number, unit, name, row.unit))
        if (name, corner) in values:
            raise InputError("%s line %d: row %s at %s given twice" % (path, number, name, corner))
        values[(name, corner)] = value
    return values
