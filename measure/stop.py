"""Drain peak while the selected carrier is stopped, and the switch-gate pulses once it restarts."""

import sys

from . import run
from .wave import MeasureError, crossings, pulses, read

RECORD = "stop.dat"
GATES = ("g0", "g1", "g2", "g3")
BEFORE_PERIODS = 8  # normal cycles ahead of the stop
RESTART_PERIODS = 4  # cycles searched once the gates switch again
RUNT = 0.1  # share of the supply that an excursion must pass to count as a pulse at all


def stop_window(time, held):
    """Moments at which the carrier pin is held and released."""
    holds = crossings(time, held, 0.5, "rise")
    releases = crossings(time, held, 0.5, "fall")
    if len(holds) != 1 or len(releases) != 1 or releases[0] <= holds[0]:
        raise MeasureError(f"expected one stop and one later restart, found {len(holds)} and {len(releases)}")
    return holds[0], releases[0]


def carrier_period(time, gate, supply, stop):
    """Mean rise-to-rise time of a gate over the last cycles before the stop."""
    rises = crossings(time, gate, supply / 2, "rise", stop=stop)[-6:]
    if len(rises) < 4:
        raise MeasureError(f"{len(rises)} gate rises before the stop, at least 4 needed")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def runts(time, values, supply, start, stop):
    """Excursions beginning in [start, stop) that leave one rail by RUNT of the supply but never cross half."""
    found = 0
    for level, direction, back, missed in ((RUNT * supply, "rise", "fall", lambda peak: peak < supply / 2),
                                          ((1 - RUNT) * supply, "fall", "rise", lambda peak: peak > supply / 2)):
        leaves = crossings(time, values, level, direction, start=start, stop=stop)
        returns = crossings(time, values, level, back, start=start)
        for leave in leaves:
            after = [moment for moment in returns if moment > leave]
            end = after[0] if after else time[-1]
            inside = [value for moment, value in zip(time, values) if leave <= moment <= end]
            peak = max(inside) if direction == "rise" else min(inside)
            if inside and missed(peak):
                found += 1
    return found


def figures(path):
    wave = read(path, ["v(drain)", "v(vdd_source)", "held", *GATES])
    time, drain = wave["time"], wave["v(drain)"]
    supply = max(wave["v(vdd_source)"])
    stop, restart = stop_window(time, wave["held"])
    period = carrier_period(time, wave["g3"], supply, stop)

    before = [value for moment, value in zip(time, drain) if stop - BEFORE_PERIODS * period <= moment < stop]
    if time[0] > stop - BEFORE_PERIODS * period:
        raise MeasureError(f"the record starts {(stop - time[0]) / period:.1f} periods before the stop")
    # The buffer's bias recovers from the stop over several cycles, so the search starts at the
    # first gate rise after the restart, and runts from the restart on count.
    resumed = [moment for gate in GATES for moment in crossings(time, wave[gate], supply / 2, "rise", start=restart)]
    first = min(resumed) if resumed else time[-1]
    end = first + RESTART_PERIODS * period
    if resumed and time[-1] < end + period:
        raise MeasureError("the record ends within the cycles searched after the restart")
    stopped = [value for moment, value in zip(time, drain) if stop <= moment <= end]

    shortest, whole, runt_count = None, 0, 0
    for gate in GATES:
        found = pulses(time, wave[gate], supply / 2, first, end)
        whole += len(found)
        runt_count += runts(time, wave[gate], supply, restart, end)
        for _, width, _ in found:
            share = width / period * 100
            shortest = share if shortest is None else min(shortest, share)
    # A runt, or gates that never switch again, leave no whole pulse to measure.
    if runt_count or shortest is None:
        shortest = 0.0

    return {
        "drain_peak_stop_v": max(stopped),
        "drain_peak_before_v": max(before),
        "pulse_after_restart_pct": shortest,
        "restart_pulses": whole,
        "restart_runts": runt_count,
        "resume_ns": (first - restart) * 1e9,
        "stopped_ns": (restart - stop) * 1e9,
        "period_ns": period * 1e9,
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
