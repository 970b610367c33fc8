"""Bit decisions of the FSK stream by the mean antenna zero-crossing period in each reference period."""

import sys

from . import REFERENCE_HZ, run
from .wave import MeasureError, average, crossings, read, value_at

RECORD = "fsk.dat"
WINDOW = (10e-9, 45e-9)  # after each reference edge
THRESHOLD = 2.326e-9  # between the 420 and 440 MHz periods
MINIMUM_CROSSINGS = 10


def decide(moments, edges, window=WINDOW, threshold=THRESHOLD):
    """One decision a reference edge: 1 where the mean rising-crossing period is below threshold.

    moments are the antenna's rising zero crossings, edges the reference rising edges.
    """
    bits = []
    for edge in edges:
        inside = [moment for moment in moments if edge + window[0] <= moment < edge + window[1]]
        if len(inside) < MINIMUM_CROSSINGS:
            raise MeasureError(f"{len(inside)} antenna crossings after the edge at {edge * 1e9:.3f} ns")
        period = (inside[-1] - inside[0]) / (len(inside) - 1)
        bits.append(1 if period < threshold else 0)
    return bits


def figures(path):
    wave = read(path, ["v(ant)", "v(ref_source)", "v(data_source)", "i(vvdd)", "i(vvpa)", "v(vdd_source)", "v(vpa_source)"])
    time = wave["time"]
    supply = max(wave["v(vdd_source)"])
    edges = crossings(time, wave["v(ref_source)"], supply / 2, "rise")
    edges = [edge for edge in edges if edge + WINDOW[1] <= time[-1]]
    if not edges:
        raise MeasureError("no reference edge with a whole window in the record")

    # data sampled at each reference edge, against the tone that was sent
    sent = [1 if value_at(time, wave["v(data_source)"], edge) > supply / 2 else 0 for edge in edges]
    if len(set(sent)) < 2:
        raise MeasureError("the data sends one tone only, so no tone change is tested")
    received = decide(crossings(time, wave["v(ant)"], 0.0, "rise"), edges)

    # both supplies over whole reference periods
    start, stop = edges[0], edges[-1]
    if stop - start < 1 / REFERENCE_HZ:
        raise MeasureError("the record holds less than one reference period")
    core = -average(time, [v * i for v, i in zip(wave["v(vdd_source)"], wave["i(vvdd)"])], start, stop)
    rail = -average(time, [v * i for v, i in zip(wave["v(vpa_source)"], wave["i(vvpa)"])], start, stop)
    total = core + rail
    return {
        "bit_errors": sum(a != b for a, b in zip(sent, received)),
        "bits": len(sent),
        "ones": sum(sent),
        "total_power_mw": total * 1e3,
        "core_power_mw": core * 1e3,
        "rail_power_mw": rail * 1e3,
        "energy_pj_per_bit": total / REFERENCE_HZ * 1e12,
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
