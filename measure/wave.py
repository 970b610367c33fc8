"""Waveform records from ngspice and the edge and pulse measurements made on them."""

import math
from pathlib import Path


class MeasureError(Exception):
    """A record is missing, garbled or too short for the measurement asked of it."""


def read(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column lists keyed by the lower-case vector names, with 'time' first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: the first line is not a header that starts with time")
    columns = [name.lower() for name in header]
    wanted = ["time", *(name.lower() for name in names)]
    if missing := [name for name in wanted if name not in columns]:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(columns)})")
    data = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: a field is not finite")
        for name, value in zip(columns, values):
            data[name].append(value)
    time = data["time"]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[name] for name in wanted}


def crossings(time, values, level, direction="rise", start=None, stop=None):
    """Times at which values cross level, by linear interpolation, in [start, stop)."""
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction {direction!r}")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if not (rising and direction != "fall" or falling and direction != "rise"):
            continue
        moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        if (start is None or moment >= start) and (stop is None or moment < stop):
            found.append(moment)
    return found


def first_after(moments, moment):
    """The first of the sorted moments at or after moment."""
    for candidate in moments:
        if candidate >= moment:
            return candidate
    raise MeasureError(f"no crossing after {moment * 1e9:.3f} ns")


def pulses(time, values, level, start, stop):
    """High and low pulses that begin in [start, stop): (begin, width, high) for each.

    A pulse is bounded by two crossings of level, so the last one that begins before stop
    must also end within the record.
    """
    edges = sorted([(moment, True) for moment in crossings(time, values, level, "rise")] +
                   [(moment, False) for moment in crossings(time, values, level, "fall")])
    found = []
    for (begin, high), (end, _) in zip(edges, edges[1:]):
        if start <= begin < stop:
            found.append((begin, end - begin, high))
    return found


def average(time, values, start, stop):
    """Mean of values over [start, stop] by the trapezoidal rule, interpolating at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")
    return integral(time, values, start, stop) / (stop - start)


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{moment * 1e9:.3f} ns lies after the record")


def integral(time, values, start, stop, weight=None):
    """Integral of values (times weight(t), if given) over [start, stop], trapezoidal."""
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if weight is not None:
            v0, v1 = v0 * weight(t0), v1 * weight(t1)
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total


def harmonic(time, values, frequency, start, cycles, order=1):
    """Peak amplitude of the order-th harmonic of frequency over whole cycles from start."""
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError("cycles must be a whole number")
    stop = start + cycles / frequency
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"harmonic window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")
    omega = 2 * math.pi * frequency * order
    real = integral(time, values, start, stop, lambda moment: math.cos(omega * moment))
    imaginary = integral(time, values, start, stop, lambda moment: math.sin(omega * moment))
    return 2 * math.hypot(real, imaginary) / (stop - start)


def dbm(peak_volts, ohms):
    power = peak_volts ** 2 / (2 * ohms)
    if power <= 0:
        raise MeasureError("no power at the output")
    return 10 * math.log10(power / 1e-3)
