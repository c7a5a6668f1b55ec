#!/usr/bin/env python3
# ===========================================================================
# spine.py   jitter amplification, duty cycle and power of the spine
# ===========================================================================
import sys

from mamspineclock.spinebench import run

if __name__ == "__main__":
    sys.exit(run())
