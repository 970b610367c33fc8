"""Tone select block: select margin and delay at both data edges, and the duty of car_sel."""

import sys

from . import run, tone_of
from .edge import SETTLED, data_edges, select_margin
from .wave import MeasureError, crossings, first_after, read, value_at

RECORD = "select_block.dat"


def select_settled(time, select, select_bar, edge, supply):
    """Moment at which the later of sel and sel_b has settled after the edge, as select_margin takes it."""
    settled = []
    for wave in (select, select_bar):
        rising = value_at(time, wave, edge + 5e-9) > supply / 2
        level = SETTLED * supply if rising else (1 - SETTLED) * supply
        settled.append(first_after(crossings(time, wave, level, "rise" if rising else "fall", start=edge), edge))
    return max(settled)


def duty_by_tone(time, carrier, supply, edges):
    """Mean duty in % of each tone over the whole car_sel cycles from the first data edge on.

    The cycle that begins at the first rise after each edge is left out, since it runs from one
    carrier's rise to the other's and is a carrier skew off either period.
    """
    rises = crossings(time, carrier, supply / 2, "rise", start=edges[0])
    falls = crossings(time, carrier, supply / 2, "fall", start=edges[0])
    switching = {first_after(rises, edge) for edge in edges}
    shares = {0: [], 1: []}
    for begin, end in zip(rises, rises[1:]):
        if begin in switching:
            continue
        period = end - begin
        fall = first_after(falls, begin)
        if fall >= end:
            raise MeasureError(f"car_sel has no fall in the cycle at {begin * 1e9:.3f} ns")
        shares[tone_of(period)].append((fall - begin) / period * 100)
    for tone, values in shares.items():
        if len(values) < 2:
            raise MeasureError(f"fewer than two whole car_sel cycles of tone {tone} after the first data edge")
    return {tone: sum(values) / len(values) for tone, values in shares.items()}


def figures(path):
    names = ["v(ref_source)", "v(data_source)", "v(supply)", "sel", "sel_b", "car_lo", "car_hi", "car_sel"]
    wave = read(path, names)
    time = wave["time"]
    supply = max(wave["v(supply)"])
    changes = data_edges(time, wave["v(ref_source)"], wave["v(data_source)"], supply)
    if sorted(tone for _, tone in changes) != [0, 1]:
        raise MeasureError(f"expected one data edge each way, found {len(changes)} changes")

    margins, delays = [], []
    for edge, _ in changes:
        margins.append(select_margin(time, wave["sel"], wave["sel_b"], wave["car_lo"], wave["car_hi"], edge, supply))
        delays.append(select_settled(time, wave["sel"], wave["sel_b"], edge, supply) - edge)

    # duty of the tone furthest from 50 %
    duties = duty_by_tone(time, wave["car_sel"], supply, sorted(edge for edge, _ in changes))
    duty = max(duties.values(), key=lambda value: abs(value - 50))
    return {
        "select_margin_ns": min(margins) * 1e9,
        "select_delay_ns": max(delays) * 1e9,
        "car_sel_duty_pct": duty,
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
