#!/usr/bin/env python3
# ===========================================================================
# model.py   fitted behavioural loop, lock time and tracking bandwidth
# ===========================================================================
import sys

from mamspineclock.modelbench import run

if __name__ == "__main__":
    sys.exit(run())
