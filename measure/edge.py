"""Tone change at a data edge: gate pulses, select timing and the antenna period after the edge."""

import sys

from . import TONE_HZ, run
from .wave import MeasureError, crossings, first_after, pulses, read, value_at

RECORD = "edge.dat"
GATES = ["g0", "g1", "g2", "g3"]
PULSE_SPAN = (-1.5, 3.0)  # new-tone periods around the reference edge
SETTLED = 0.9  # share of the swing at which the select counts as switched


def data_edges(time, reference, data, supply):
    """Reference rising edges at which the sampled data differs from the previous edge's: (edge, new tone)."""
    edges = crossings(time, reference, supply / 2, "rise")
    bits = [1 if value_at(time, data, edge) > supply / 2 else 0 for edge in edges]
    return [(edge, bit) for edge, bit, previous in zip(edges[1:], bits[1:], bits) if bit != previous]


def third_period(time, antenna, edge):
    """Rising antenna zero crossings counted from the first after the edge; the third cycle is crossings 3 to 4."""
    moments = crossings(time, antenna, 0.0, "rise", start=edge)
    if len(moments) < 4:
        raise MeasureError(f"fewer than four antenna crossings after the edge at {edge * 1e9:.3f} ns")
    return moments[3] - moments[2]


def select_margin(time, select, select_bar, low, high, edge, supply):
    """Time from the select settled to the earlier carrier fall at the mux, after the edge."""
    settled = []
    for wave in (select, select_bar):
        rising = value_at(time, wave, edge + 5e-9) > supply / 2
        level = SETTLED * supply if rising else (1 - SETTLED) * supply
        settled.append(first_after(crossings(time, wave, level, "rise" if rising else "fall", start=edge), edge))
    # carriers at the mux: both rise after the edge, then the earlier one falls
    rises = [first_after(crossings(time, wave, supply / 2, "rise", start=edge), edge) for wave in (low, high)]
    falls = [first_after(crossings(time, wave, supply / 2, "fall", start=max(rises)), max(rises)) for wave in (low, high)]
    return min(falls) - max(settled)


def figures(path):
    names = ["v(ant)", "v(ref_source)", "v(data_source)", "v(vdd_source)", "sel", "sel_b", "car_lo", "car_hi", *GATES]
    wave = read(path, names)
    time = wave["time"]
    supply = max(wave["v(vdd_source)"])
    changes = data_edges(time, wave["v(ref_source)"], wave["v(data_source)"], supply)
    if not changes:
        raise MeasureError("the data never changes at a reference edge in the record")
    if sorted(tone for _, tone in changes) != [0, 1]:
        raise MeasureError(f"the record holds data edges to tones {[tone for _, tone in changes]}, not one to each tone")

    shortest, worst_error, margin = None, None, None
    for edge, tone in changes:
        period = 1 / TONE_HZ[tone]
        span = (edge + PULSE_SPAN[0] * period, edge + PULSE_SPAN[1] * period)
        for gate in GATES:
            found = pulses(time, wave[gate], supply / 2, *span)
            if len(found) < 4:
                raise MeasureError(f"{gate} has {len(found)} pulses near the edge at {edge * 1e9:.3f} ns")
            share = min(width for _, width, _ in found) / period * 100
            shortest = share if shortest is None else min(shortest, share)
        error = abs(third_period(time, wave["v(ant)"], edge) / period - 1) * 100
        worst_error = error if worst_error is None else max(worst_error, error)
        edge_margin = select_margin(time, wave["sel"], wave["sel_b"], wave["car_lo"], wave["car_hi"], edge, supply)
        margin = edge_margin if margin is None else min(margin, edge_margin)
    return {
        "pulse_min_pct": shortest,
        "period_error_pct": worst_error,
        "select_margin_ns": margin * 1e9,
        "data_edges": len(changes),
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
