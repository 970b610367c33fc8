"""Start-up of the carrier buffers after the core supply ramp, and the switch gates while the carriers are absent."""

import sys
from pathlib import Path

from . import run
from .wave import MeasureError, crossings, read

RECORDS = ("startup_running.dat", "startup_late.dat", "startup_enable.dat")
OUTPUTS = ("out_lo", "out_hi")
GATES = ("g0", "g1", "g2", "g3")
DUTY = (45.0, 55.0)
SWING = 0.1  # share of the supply allowed off each rail
SETTLED_PERIODS = 20  # good periods that must close the record


def ramp_end(time, supply):
    """First moment the supply reaches its final value within 0.1 %."""
    final = supply[-1]
    for moment, value in zip(time, supply):
        if value >= final * 0.999:
            return moment
    raise MeasureError("the supply never reaches its final value")


def settle(time, values, supply):
    """Start of the run of good periods that lasts to the end of the record.

    A good period goes from rail to rail and is high for 45 to 55 % of it.
    """
    rises = crossings(time, values, supply / 2, "rise")
    falls = crossings(time, values, supply / 2, "fall")
    good = []
    index = 0
    for begin, end in zip(rises, rises[1:]):
        fall = [moment for moment in falls if begin < moment < end]
        while index < len(time) and time[index] < begin:
            index += 1
        inside = []
        while index < len(time) and time[index] <= end:
            inside.append(values[index])
            index += 1
        duty = (fall[0] - begin) / (end - begin) * 100 if len(fall) == 1 else -1
        rails = bool(inside) and max(inside) >= (1 - SWING) * supply and min(inside) <= SWING * supply
        good.append((begin, DUTY[0] <= duty <= DUTY[1] and rails))
    if len(good) < SETTLED_PERIODS or not all(ok for _, ok in good[-SETTLED_PERIODS:]):
        raise MeasureError(f"the output has not settled by the end of the record at {time[-1] * 1e9:.1f} ns")
    start = good[-1][0]
    for begin, ok in reversed(good):
        if not ok:
            break
        start = begin
    return start


def case(path):
    wave = read(path, ["v(vdd_source)", "v(car_lo_source)", *OUTPUTS, *GATES])
    time = wave["time"]
    supply = wave["v(vdd_source)"][-1]
    ready = ramp_end(time, wave["v(vdd_source)"])
    settled = max(settle(time, wave[name], supply) for name in OUTPUTS)
    carrier = crossings(time, wave["v(car_lo_source)"], 0.4, "rise")
    if not carrier:
        raise MeasureError(f"{path}: the carrier never starts")
    # gates with the supply up and no carrier yet, and during the ramp itself
    absent = [value for moment, *values in zip(time, *(wave[gate] for gate in GATES)) if ready <= moment < carrier[0] for value in values]
    ramp = [value for moment, *values in zip(time, *(wave[gate] for gate in GATES)) if moment < min(ready, carrier[0]) for value in values]
    since_carrier = max(settled - max(ready, carrier[0]), 0.0)
    return max(settled - ready, 0.0), since_carrier, max(absent) if absent else None, max(ramp) if ramp else None


def enable_case(path):
    """Time from en's rise until both outputs settle, and the highest output before it."""
    wave = read(path, ["v(vdd_source)", "v(en_source)", *OUTPUTS])
    time = wave["time"]
    supply = wave["v(vdd_source)"][-1]
    rises = crossings(time, wave["v(en_source)"], supply / 2, "rise")
    if len(rises) != 1:
        raise MeasureError(f"{path}: en rises {len(rises)} times, once expected")
    settled = max(settle(time, wave[name], supply) for name in OUTPUTS)
    resting = [value for name in OUTPUTS for moment, value in zip(time, wave[name]) if moment < rises[0]]
    if not resting:
        raise MeasureError(f"{path}: no point before en rises")
    return max(settled - rises[0], 0.0), max(resting)


def figures(folder):
    folder = Path(folder)
    running, running_own, _, _ = case(folder / RECORDS[0])
    late, late_own, absent, ramp = case(folder / RECORDS[1])
    if absent is None or ramp is None:
        raise MeasureError("the late-carrier record has no point between the ramp end and the carrier start")
    from_enable, disabled = enable_case(folder / RECORDS[2])
    return {
        "settle_ns": max(running, late) * 1e9,
        "settle_running_ns": running * 1e9,
        "settle_late_ns": late * 1e9,
        "settle_from_carrier_ns": max(running_own, late_own) * 1e9,
        "gate_absent_max_v": absent,
        "gate_ramp_max_v": ramp,
        "settle_from_en_ns": from_enable * 1e9,
        "out_disabled_max_v": disabled,
    }


if __name__ == "__main__":
    sys.exit(run(figures, ""))
