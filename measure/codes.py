"""Power code sweep: output power by code and tone, code-0 gate level, gate pulses at code steps, bit skew."""

import sys

from . import ANTENNA_OHMS, TONE_HZ, run
from .wave import MeasureError, crossings, dbm, harmonic, pulses, read, value_at

RECORD = "codes.dat"
GATES = ["g0", "g1", "g2", "g3"]
FIRST_STEP = 20e-9
STEP = 70e-9
CODE_SETTLE = 20e-9  # tank and match envelope, about five time constants
TONE_SETTLE = 8e-9  # antenna delay and three carrier cycles after a reference edge
MINIMUM_CYCLES = 6
STEP_SPAN = 3  # carrier cycles either side of a code step


def code_at(time, wave, moment, supply):
    return sum(1 << bit for bit in range(4) if value_at(time, wave[f"v(code{bit}_source)"], moment) > supply / 2)


def tone_segments(edges, tones, start, stop):
    """Single-tone spans within [start, stop): (begin, end, tone)."""
    found = []
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else float("inf")
        begin, finish = max(edge + TONE_SETTLE, start), min(end, stop)
        if finish > begin:
            found.append((begin, finish, tones[index]))
    return found


def power_by_code(time, wave, edges, tones, slots):
    """Output power in dBm for each (code, tone) with a long enough settled single-tone span."""
    powers = {}
    for code, (start, stop) in slots.items():
        for begin, end, tone in tone_segments(edges, tones, start + CODE_SETTLE, stop):
            cycles = int((end - begin) * TONE_HZ[tone])
            if cycles >= MINIMUM_CYCLES:
                peak = harmonic(time, wave["v(ant)"], TONE_HZ[tone], begin, cycles)
                powers[code, tone] = max(powers.get((code, tone), -1e9), dbm(peak, ANTENNA_OHMS))
    return powers


def monotonic_steps(powers):
    """Steps between successive measured codes 1 to 15 on the same tone."""
    steps = []
    for tone in (0, 1):
        measured = sorted(code for code, each in powers if each == tone and code >= 1)
        steps += [powers[later, tone] - powers[earlier, tone] for earlier, later in zip(measured, measured[1:])]
    return steps


def skew(time, wave, start, stop, supply):
    """Largest spread of the four gates' crossings, rising and falling, over matched edges."""
    worst = 0.0
    for direction in ("rise", "fall"):
        lists = [crossings(time, wave[gate], supply / 2, direction, start, stop) for gate in GATES]
        count = min(len(each) for each in lists)
        if count < 3:
            raise MeasureError("fewer than three gate edges at code 15")
        for index in range(count):
            moments = [each[index] for each in lists]
            worst = max(worst, max(moments) - min(moments))
    return worst


def step_pulse_share(time, wave, moments, edges, tones, supply):
    """Shortest gate pulse within STEP_SPAN carrier cycles of each step, in % of the tone's period then."""
    shortest = None
    for moment in moments:
        earlier = [index for index, edge in enumerate(edges) if edge <= moment]
        if not earlier:
            raise MeasureError(f"no reference edge before the code step at {moment * 1e9:.3f} ns")
        period = 1 / TONE_HZ[tones[earlier[-1]]]
        for gate in GATES:
            for _, width, _ in pulses(time, wave[gate], supply / 2, moment - STEP_SPAN * period, moment + STEP_SPAN * period):
                share = width / period * 100
                shortest = share if shortest is None else min(shortest, share)
    if shortest is None:
        raise MeasureError("no gate pulse near any code step")
    return shortest


def figures(path):
    wave = read(path, ["v(ant)", "v(ref_source)", "v(data_source)", "v(vdd_source)",
                       *(f"v(code{bit}_source)" for bit in range(4)), *GATES])
    time = wave["time"]
    supply = max(wave["v(vdd_source)"])
    edges = crossings(time, wave["v(ref_source)"], supply / 2, "rise")
    tones = [1 if value_at(time, wave["v(data_source)"], edge) > supply / 2 else 0 for edge in edges]

    # code slots, checked against the code pins
    slots = {}
    for code in range(16):
        start = 0.0 if code == 0 else FIRST_STEP + code * STEP
        stop = FIRST_STEP + (code + 1) * STEP
        if stop > time[-1] + 1e-12:
            raise MeasureError(f"the record ends before code {code} does")
        seen = code_at(time, wave, (start + stop) / 2, supply)
        if seen != code:
            raise MeasureError(f"code {seen} on the pins where {code} was expected")
        slots[code] = (start, stop)

    powers = power_by_code(time, wave, edges, tones, slots)
    missing = [code for code in range(1, 16) if not any((code, tone) in powers for tone in (0, 1))]
    if missing:
        raise MeasureError(f"no settled single-tone span for codes {missing}")
    steps = monotonic_steps(powers)
    common = [tone for tone in (0, 1) if (1, tone) in powers and (15, tone) in powers]
    if not common:
        raise MeasureError("codes 1 and 15 share no measured tone")

    # code 0 holds every gate low
    start, stop = slots[0][0] + 10e-9, slots[0][1]
    code0 = max(value for moment, *values in zip(time, *(wave[gate] for gate in GATES)) if start <= moment < stop for value in values)

    # gate pulses around each code step
    shortest = step_pulse_share(time, wave, [slots[code][0] for code in range(1, 16)], edges, tones, supply)

    return {
        "step_min_db": min(steps),
        "span_db": min(powers[15, tone] - powers[1, tone] for tone in common),
        "pout_code15_dbm": max(powers[15, tone] for tone in (0, 1) if (15, tone) in powers),
        "pout_code1_dbm": max(powers[1, tone] for tone in (0, 1) if (1, tone) in powers),
        "code0_gate_max_v": code0,
        "step_pulse_min_pct": shortest,
        "gate_skew_ps": skew(time, wave, slots[15][0] + 5e-9, slots[15][1], supply) * 1e12,
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
