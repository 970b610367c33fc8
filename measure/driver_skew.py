"""Spread of the 15 switch-gate edges at code 15, predriver alone, over four carrier cycles."""

import sys

from . import run
from .wave import MeasureError, crossings, read

RECORD = "driver_skew.dat"
GATES = ["g0_0", "g1_0", "g1_1", "g2_0", "g2_1", "g2_2", "g2_3",
         "g3_0", "g3_1", "g3_2", "g3_3", "g3_4", "g3_5", "g3_6", "g3_7"]
SKIPPED = 3  # carrier cycles after power-up, as in driver_block
CYCLES = 4


def cycle_edges(time, gate, half, start):
    """The gate's first CYCLES rises after start, and the fall after each of them."""
    rises = crossings(time, gate, half, "rise", start=start)[:CYCLES]
    falls = []
    for rise in rises:
        later = crossings(time, gate, half, "fall", start=rise)
        if later:
            falls.append(later[0])
    if len(falls) < CYCLES:
        raise MeasureError(f"{len(falls)} whole gate pulses after {start * 1e9:.3f} ns, {CYCLES} needed")
    return rises, falls


def figures(path):
    wave = read(path, ["v(supply)", "v(car)", *(f"v({gate})" for gate in GATES)])
    time = wave["time"]
    half = max(wave["v(supply)"]) / 2

    # Each cycle's gate edges follow the carrier rise that starts it, so the count starts there.
    carrier = crossings(time, wave["v(car)"], half, "rise")
    if len(carrier) <= SKIPPED:
        raise MeasureError(f"the carrier rises {len(carrier)} times, more than {SKIPPED} needed")
    start = carrier[SKIPPED]

    edges = {}
    for gate in GATES:
        try:
            edges[gate] = cycle_edges(time, wave[f"v({gate})"], half, start)
        except MeasureError as error:
            raise MeasureError(f"{gate}: {error}") from None

    spread = {}
    for index, direction in enumerate(("rise", "fall")):
        spread[direction] = max(max(edges[gate][index][cycle] for gate in GATES) -
                                min(edges[gate][index][cycle] for gate in GATES) for cycle in range(CYCLES))
    return {
        "gate_skew_ps": max(spread.values()) * 1e12,
        "gate_rise_skew_ps": spread["rise"] * 1e12,
        "gate_fall_skew_ps": spread["fall"] * 1e12,
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
