"""Steady-tone class-E figures: output power, drain efficiency, second harmonic and drain levels."""

import math
import sys

from . import ANTENNA_OHMS, TONE_HZ, run, tone_of
from .fsk import peak_deviation
from .wave import MeasureError, average, crossings, dbm, harmonic, read, value_at

RECORD = "pa.dat"
SETTLE = 100e-9
CYCLES = 20


def figures(path, settle=SETTLE, cycles=CYCLES):
    """The figures over the first whole cycles after settle."""
    wave = read(path, ["v(ant)", "v(drain)", "gate", "v(vpa_source)", "i(vvpa)", "supply"])
    time, antenna, drain, gate = wave["time"], wave["v(ant)"], wave["v(drain)"], wave["gate"]

    # tone from the antenna's own zero crossings
    rising = crossings(time, antenna, 0.0, "rise", start=settle)
    if len(rising) < cycles + 1:
        raise MeasureError(f"{len(rising)} antenna cycles after {settle * 1e9:g} ns, {cycles + 1} needed")
    start = rising[0]
    frequency = TONE_HZ[tone_of((rising[cycles] - start) / cycles)]
    stop = start + cycles / frequency

    # output power and harmonics over whole cycles
    fundamental = harmonic(time, antenna, frequency, start, cycles)
    second = harmonic(time, antenna, frequency, start, cycles, order=2)
    pout = fundamental ** 2 / (2 * ANTENNA_OHMS)

    # drain rail power; the source current is negative while it delivers power
    supply = -average(time, [v * i for v, i in zip(wave["v(vpa_source)"], wave["i(vvpa)"])], start, stop)
    if supply <= 0:
        raise MeasureError("the drain rail delivers no power")

    # drain levels and the drain voltage at each gate turn-on
    level = max(gate) / 2
    turn_on = [value_at(time, drain, moment) for moment in crossings(time, gate, level, "rise", start, stop)]
    if not turn_on:
        raise MeasureError("the switch gate never turns on in the window")
    inside = [value for moment, value in zip(time, drain) if start <= moment <= stop]

    # core supply, vdd_core less vss_core, about its mean
    supply_mean = average(time, wave["supply"], start, stop)
    ripple = peak_deviation(time, wave["supply"], [(start, stop)], supply_mean)
    return {
        "pout_dbm": dbm(fundamental, ANTENNA_OHMS),
        "efficiency_pct": 100 * pout / supply,
        "hd2_dbc": 20 * math.log10(max(second, 1e-30) / fundamental),
        "drain_peak_v": max(inside),
        "drain_min_v": min(inside),
        "drain_turn_on_v": max(turn_on),
        "frequency_mhz": frequency / 1e6,
        "supply_ripple_mv": 1e3 * ripple,
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
