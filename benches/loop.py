#!/usr/bin/env python3
"""loop bench under its first name: benches/model.py --loop, whose constants the swap runs and
the plots read from here."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402
from model import FREF, HOLD_LIMIT, PHASE_ERROR, PRERUN_DELAY, RELEASE, SAVED, STOP  # noqa: E402,F401


def edges(wave, node, vdd):
    return model.rising(wave, node, vdd)


if __name__ == "__main__":
    sys.argv.insert(1, "--loop")
    model.run()
