"""Bit decisions of the FSK stream by the mean antenna zero-crossing period in each reference period."""

import sys

from . import ANTENNA_OHMS, REFERENCE_HZ, run
from .wave import MeasureError, average, crossings, integral, read, value_at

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


def peak_deviation(time, values, windows, mean):
    """Largest distance of values from mean at the samples inside any of the windows."""
    inside = [abs(value - mean) for moment, value in zip(time, values)
              if any(start <= moment <= stop for start, stop in windows)]
    if not inside:
        raise MeasureError("no sample inside the windows")
    return max(inside)


def periods_by_tone(edges, sent):
    """The reference periods (edge to next edge) of each tone, by the bit sent from their edge."""
    periods = {0: [], 1: []}
    for start, stop, bit in zip(edges, edges[1:], sent):
        periods[bit].append((start, stop))
    if not periods[0] or not periods[1]:
        raise MeasureError("a tone has no whole reference period in the record")
    return periods


def tone_figures(time, wave, periods):
    """Supply ripple at the core and antenna over supply power, for each tone and overall.

    The ripple is measured from the supply's mean over all the periods, so a tone whose
    supply sits off that mean reads higher.
    """
    supply = wave["supply"]
    every = [window for windows in periods.values() for window in windows]
    mean = average(time, supply, min(start for start, _ in every), max(stop for _, stop in every))
    antenna_power = [value * value / ANTENNA_OHMS for value in wave["v(ant)"]]
    supply_power = [-(vdd * idd + vpa * ipa) for vdd, idd, vpa, ipa in
                    zip(wave["v(vdd_source)"], wave["i(vvdd)"], wave["v(vpa_source)"], wave["i(vvpa)"])]
    values = {}
    for tone, windows in periods.items():
        delivered = sum(integral(time, antenna_power, start, stop) for start, stop in windows)
        drawn = sum(integral(time, supply_power, start, stop) for start, stop in windows)
        if drawn <= 0:
            raise MeasureError(f"the supplies deliver no power on tone {tone}")
        values[f"supply_ripple_tone{tone}_mv"] = 1e3 * peak_deviation(time, supply, windows, mean)
        values[f"global_efficiency_tone{tone}_pct"] = 100 * delivered / drawn
    values["supply_ripple_mv"] = max(values["supply_ripple_tone0_mv"], values["supply_ripple_tone1_mv"])
    values["global_efficiency_pct"] = (values["global_efficiency_tone0_pct"] + values["global_efficiency_tone1_pct"]) / 2
    return values


def figures(path):
    wave = read(path, ["v(ant)", "v(ref_source)", "v(data_source)", "i(vvdd)", "i(vvpa)", "v(vdd_source)", "v(vpa_source)", "supply"])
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
        **tone_figures(time, wave, periods_by_tone(edges, sent)),
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
