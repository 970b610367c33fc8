"""Figures of the reeftx benches, computed from the records that the decks write."""

import os
import sys
from pathlib import Path

from .wave import MeasureError

TONE_HZ = (420e6, 440e6)
REFERENCE_HZ = 20e6
ANTENNA_OHMS = 50.0


def tone_of(period):
    """The nominal tone (0 or 1) whose period lies within 1 % of period."""
    for tone, frequency in enumerate(TONE_HZ):
        if abs(period * frequency - 1) < 0.01:
            return tone
    raise MeasureError(f"a period of {period * 1e9:.4f} ns is neither tone")


def run(figures, record):
    """Entry point of a post script: print each figure as 'name = value', or fail with exit 1."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        print("error: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 1
    try:
        values = figures(Path(folder) / record)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
