#!/usr/bin/env python3
# ===========================================================================
# dco.py   DCO range, overlap, fine and bank steps, band table
# ===========================================================================
import sys

from mamspineclock.dcobench import run

if __name__ == "__main__":
    sys.exit(run())
