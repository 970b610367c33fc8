"""Carrier buffer block: output duty, delay from the carrier source and supply current."""

import sys

from . import run
from .wave import MeasureError, average, crossings, first_after, read

RECORD = "buffer_block.dat"
SETTLED_DRIFT = 0.2  # duty points allowed between the first and last cycle of the record


def figures(path):
    wave = read(path, ["v(car_source)", "v(out)", "v(supply)", "supply_current"])
    time, source, output = wave["time"], wave["v(car_source)"], wave["v(out)"]
    supply = max(wave["v(supply)"])
    middle = (max(source) + min(source)) / 2
    if max(source) - min(source) < 0.1:
        raise MeasureError("the carrier source does not swing")

    # whole carrier cycles, from one source rise to the next
    starts = crossings(time, source, middle, "rise")
    if len(starts) < 4:
        raise MeasureError(f"{len(starts)} carrier rises in the record, at least 4 needed")
    rises = crossings(time, output, supply / 2, "rise", start=starts[0])
    falls = crossings(time, output, supply / 2, "fall", start=starts[0])
    edges = []
    for start, stop in zip(starts, starts[1:]):
        rise = first_after(rises, start)
        if rise >= stop:
            raise MeasureError(f"the output does not rise in the carrier cycle at {start * 1e9:.3f} ns")
        edges.append((start, rise))
    duties = []
    for (_, rise), (_, after) in zip(edges, edges[1:]):
        fall = first_after(falls, rise)
        if fall >= after:
            raise MeasureError(f"the output does not fall in the cycle at {rise * 1e9:.3f} ns")
        duties.append((fall - rise) / (after - rise) * 100)
    if abs(duties[-1] - duties[0]) > SETTLED_DRIFT:
        raise MeasureError(f"the duty moves from {duties[0]:.3f} to {duties[-1]:.3f} % across the record, so the bias has not settled")
    current = average(time, wave["supply_current"], starts[0], starts[-1])
    if current <= 0:
        raise MeasureError(f"the mean supply current is {current * 1e6:.3g} uA, not drawn from the supply")

    return {
        "duty_pct": sum(duties) / len(duties),
        "delay_ps": sum(rise - start for start, rise in edges) / len(edges) * 1e12,
        "supply_ua": current * 1e6,
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
