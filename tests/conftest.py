import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

CASES = Path(__file__).resolve().parent / "cases"


def write_record(path, columns, step=5e-12, stop=None, start=0.0):
    """Write a wrdata-style record: columns maps names to functions of time."""
    names = list(columns)
    lines = [" ".join(["time", *names])]
    count = int(round((stop - start) / step))
    for index in range(count + 1):
        moment = start + index * step
        lines.append(" ".join(f"{value:.9e}" for value in [moment, *(columns[name](moment) for name in names)]))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def square(frequency, high=1.8, delay=0.0, duty=0.5, edge=20e-12):
    """A trapezoidal square wave whose rising half-level crossings fall at delay + k/frequency."""
    period = 1 / frequency

    def wave(moment):
        phase = ((moment - delay + edge / 2) % period)
        if phase < edge:
            return high * phase / edge
        if phase < duty * period:
            return high
        if phase < duty * period + edge:
            return high * (1 - (phase - duty * period) / edge)
        return 0.0

    return wave


def sine(frequency, amplitude, delay=0.0):
    return lambda moment: amplitude * math.sin(2 * math.pi * frequency * (moment - delay))
