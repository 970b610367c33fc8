"""Power code sweep: output power by code and tone, code-0 gate level, gate pulses at code steps, bit skew."""

import sys

from . import ANTENNA_OHMS, TONE_HZ, run
from .wave import MeasureError, crossings, dbm, harmonic, pulses, read, value_at

RECORD = "codes.dat"
GATES = ["g0", "g1", "g2", "g3"]
PINS = [f"v(code{bit}_source)" for bit in range(4)]
SETTLE = 25e-9  # tank and match envelope after a tone or code change, about seven time constants
ANTENNA_LAG = 2e-9  # the antenna carries the old tone until at least this long after the next reference edge
SAME_STEP = 1e-9  # pin crossings this close belong to one code step
MINIMUM_CYCLES = 8
STEP_SPAN = 3  # carrier cycles either side of a code step


def code_at(time, wave, moment, supply):
    return sum(1 << bit for bit, pin in enumerate(PINS) if value_at(time, wave[pin], moment) > supply / 2)


def code_steps(time, wave, supply):
    """Code steps on the pins: (moment, new code), the moment being the step's last pin crossing."""
    moments = sorted(moment for pin in PINS for moment in crossings(time, wave[pin], supply / 2, "both"))
    groups = []
    for moment in moments:
        if groups and moment - groups[-1][-1] < SAME_STEP:
            groups[-1].append(moment)
        else:
            groups.append([moment])
    steps = []
    for group in groups:
        after = min(group[-1] + SAME_STEP, time[-1])
        steps.append((group[-1], code_at(time, wave, after, supply)))
    return steps


def windows(edges, tones, steps, stop):
    """One settled single-tone span per bit: (begin, end, tone, code).

    A bit runs from its reference edge to the next one, and the antenna keeps its tone until
    ANTENNA_LAG after that. The span starts SETTLE after the later of the edge and the last code
    step before the next edge, and bits whose span would be empty are left out.
    """
    found = []
    for index, edge in enumerate(edges[:-1]):
        following = edges[index + 1]
        end = min(following + ANTENNA_LAG, stop)
        inside = [moment for moment, _ in steps if edge <= moment < following]
        begin = max([edge, *inside]) + SETTLE
        if end <= begin:
            continue
        earlier = [code for moment, code in steps if moment < begin]
        found.append((begin, end, tones[index], earlier[-1] if earlier else 0))
    return found


def power_by_code(time, antenna, spans):
    """Output power in dBm for each (code, tone), from its longest span of at least MINIMUM_CYCLES."""
    best = {}
    for begin, end, tone, code in spans:
        cycles = int((end - begin) * TONE_HZ[tone])
        if cycles < MINIMUM_CYCLES:
            continue
        if (code, tone) not in best or cycles >= best[code, tone][1]:
            best[code, tone] = (begin, cycles)
    return {key: dbm(harmonic(time, antenna, TONE_HZ[key[1]], begin, cycles), ANTENNA_OHMS)
            for key, (begin, cycles) in best.items()}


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


def gate_map_errors(time, wave, spans, supply):
    """Settled spans in which a probed gate disagrees with its own bit of the code: it must switch
    (at least one rising crossing) exactly when its bit is set. Gate g<bit> belongs to code bit <bit>."""
    errors = 0
    for begin, end, _, code in spans:
        for bit, gate in enumerate(GATES):
            switching = bool(crossings(time, wave[gate], supply / 2, "rise", begin, end))
            if switching != bool(code >> bit & 1):
                errors += 1
    return errors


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
    wave = read(path, ["v(ant)", "v(ref_source)", "v(data_source)", "v(vdd_source)", *PINS, *GATES])
    time = wave["time"]
    supply = max(wave["v(vdd_source)"])
    edges = crossings(time, wave["v(ref_source)"], supply / 2, "rise")
    tones = [1 if value_at(time, wave["v(data_source)"], edge) > supply / 2 else 0 for edge in edges]

    # the sweep must step 1, 2, ... 15 from code 0
    steps = code_steps(time, wave, supply)
    if code_at(time, wave, time[0], supply) != 0 or [code for _, code in steps] != list(range(1, 16)):
        raise MeasureError(f"the pins step through codes {[code for _, code in steps]}, not 1 to 15 from 0")

    spans = windows(edges, tones, steps, time[-1])
    powers = power_by_code(time, wave["v(ant)"], spans)
    missing = [(code, tone) for code in range(1, 16) for tone in (0, 1) if (code, tone) not in powers]
    if missing:
        raise MeasureError(f"no settled single-tone span for (code, tone) {missing}")

    # code 0 holds every gate low
    start, stop = 10e-9, steps[0][0]
    code0 = max(value for moment, *values in zip(time, *(wave[gate] for gate in GATES)) if start <= moment < stop for value in values)

    values = {
        "step_min_db": min(monotonic_steps(powers)),
        "span_db": min(powers[15, tone] - powers[1, tone] for tone in (0, 1)),
        "code0_gate_max_v": code0,
        "step_pulse_min_pct": step_pulse_share(time, wave, [moment for moment, _ in steps], edges, tones, supply),
        "gate_map_errors": gate_map_errors(time, wave, spans, supply),
        "gate_skew_ps": skew(time, wave, steps[-1][0] + 5e-9, time[-1], supply) * 1e12,
    }
    for code in (1, 14, 15):
        for tone, frequency in enumerate(TONE_HZ):
            values[f"pout_code{code}_{frequency / 1e6:.0f}_dbm"] = powers[code, tone]
    return values


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
