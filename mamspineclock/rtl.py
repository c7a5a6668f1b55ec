# ===========================================================================
# rtl.py   loop-logic constants read by the benches
# ===========================================================================
import re
from pathlib import Path

ROOT         = Path(__file__).resolve().parent.parent
LOOP_FILTER  = ROOT / "rtl" / "loop_filter.sv"
BAND_TABLE   = ROOT / "rtl" / "band_table.sv"
PLL_LOGIC    = ROOT / "rtl" / "pll_logic.sv"
GEAR_RAISE   = ROOT / "rtl" / "gear_raise.sv"
BANDS        = 64

PARAMETER    = r"(?:parameter|localparam)\s+int\s+%s\s*=\s*(\d+)\s*[,;)]"
TABLE_LINE   = re.compile(r"6'd(\d+)\s*:\s*begin\s+setting\s*=\s*4'd(\d+)\s*;.*?//.*?"
                          r"target\s+(\d+\.\d+)\s+ps")


class LogicError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LogicError("missing %s" % path)
    return path.read_text()


def integer_parameter(text, name, path):
    found = re.findall(PARAMETER % name, text)
    if len(found) != 1:
        raise LogicError("%s: %d definitions of %s, need one" % (path, len(found), name))
    return int(found[0])


def tracking_integral(path=LOOP_FILTER):
    """Tracking integral step a decision, in fine LSB per unit of bank setting."""
    text = read(path)
    step = integer_parameter(text, "KI_TRACK", path)
    bits = integer_parameter(text, "FRACTION_BITS", path)
    if step < 1 or not 1 <= bits <= 20:
        raise LogicError("%s: KI_TRACK %d or FRACTION_BITS %d out of range" % (path, step, bits))
    return step / float(1 << bits)


def band_targets(path=BAND_TABLE):
    """{band: (bank setting, edge-step target in ps)} of the logic's band table."""
    table = {}
    for band, setting, target in TABLE_LINE.findall(read(path)):
        band, setting, target = int(band), int(setting), float(target)
        if band in table or not 0 <= band < BANDS or not 0 <= setting < 16 or not target > 0:
            raise LogicError("%s: band %d listed twice or out of range" % (path, band))
        table[band] = (setting, target)
    missing = [band for band in range(BANDS) if band not in table]
    if missing:
        raise LogicError("%s: no setting and target for bands %s" % (path, missing[:5]))
    return table
