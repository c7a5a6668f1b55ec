# ===========================================================================
# synthetic.py   synthetic fitted model and helpers shared by tests
# ===========================================================================
from mamspineclock import blockfit, loopdeck


def fitted(**changes):
    """Band b runs at 1 / (300 ps - 3 ps b - 30 fs fine), unit 3 fs."""
    values = dict(corner="tt_test", a=[(300 - 3 * band) * 1e-12 for band in range(64)],
                  b=[-30e-15] * 64, unit=[3e-15] * 64, divider=26e-12, balance=-2.5e-12,
                  decision=18e-12, window=1e-12, refbuf=11e-12, refbuf_duty=50.0,
                  start_cycles=15)
    values.update(changes)
    return blockfit.ModelFit(**values)


def deck_lines(setup):
    """Lines of the setup's plain deck, continuation lines joined."""
    lines = []
    for line in loopdeck.deck_path(setup).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines
