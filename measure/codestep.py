"""Gate pulses and gate codes at code steps that arrive a fixed time after the reference edge."""

import sys

from . import TONE_HZ, run
from .codes import GATES, PINS, STEP_SPAN, code_at, step_pulse_share
from .wave import MeasureError, crossings, read, value_at

RECORD = "codestep.dat"


def step_moments(time, wave, supply):
    """Moments at which any code pin crosses half supply, merged within 1 ns."""
    moments = sorted(moment for bit in range(4) for moment in crossings(time, wave[f"v(code{bit}_source)"], supply / 2, "both"))
    merged = []
    for moment in moments:
        if not merged or moment - merged[-1] > 1e-9:
            merged.append(moment)
    return merged


def cycle_codes(time, wave, supply, start, stop, period):
    """Code that the gates run in each carrier cycle that starts in [start, stop): (start, code).

    A cycle starts at the first gate rise after a gap of over half a period, and its code holds
    the bits whose gate rises within half a period of that start. A cycle with no gate rise at all
    shows as a gap and comes out as code 0.
    """
    # rises are sought half a period beyond both ends, so that no cycle is cut by the window
    rises = sorted((moment, bit) for bit, gate in enumerate(GATES)
                   for moment in crossings(time, wave[gate], supply / 2, "rise", start - period / 2, stop + period / 2))
    cycles = []
    for moment, bit in rises:
        if cycles and moment - cycles[-1][0] < period / 2:
            cycles[-1][1] |= 1 << bit
            continue
        while cycles and moment - cycles[-1][0] > 1.5 * period:
            cycles.append([cycles[-1][0] + period, 0])
        cycles.append([moment, 1 << bit])
    return [(begin, code) for begin, code in cycles if start <= begin < stop]


def stray_cycles(time, wave, moments, edges, tones, supply):
    """Carrier cycles near the code steps at moments whose gates run neither the old nor the new code,
    or the old code again after the new one, and steps whose new code is not running STEP_SPAN + 1
    cycles after the step."""
    stray = 0
    for moment in moments:
        earlier = [index for index, edge in enumerate(edges) if edge <= moment]
        if not earlier:
            raise MeasureError(f"no reference edge before the code step at {moment * 1e9:.3f} ns")
        period = 1 / TONE_HZ[tones[earlier[-1]]]
        old = code_at(time, wave, moment - 1e-9, supply)
        new = code_at(time, wave, moment + 1e-9, supply)
        codes = [code for _, code in cycle_codes(time, wave, supply, moment - STEP_SPAN * period, moment + (STEP_SPAN + 1) * period, period)]
        if not codes:
            raise MeasureError(f"no gate rise near the code step at {moment * 1e9:.3f} ns")
        seen_new = False
        for code in codes:
            if code == new:
                seen_new = True
            elif code != old or seen_new:
                stray += 1
        if codes[-1] != new:
            stray += 1
    return stray


def figures(path):
    wave = read(path, ["v(ref_source)", "v(data_source)", "v(vdd_source)", *PINS, *GATES])
    time = wave["time"]
    supply = max(wave["v(vdd_source)"])
    edges = crossings(time, wave["v(ref_source)"], supply / 2, "rise")
    tones = [1 if value_at(time, wave["v(data_source)"], edge) > supply / 2 else 0 for edge in edges]
    moments = [moment for moment in step_moments(time, wave, supply) if moment + 8e-9 < time[-1]]
    if not moments:
        raise MeasureError("no code step with three carrier cycles after it in the record")
    return {
        "step_pulse_min_pct": step_pulse_share(time, wave, moments, edges, tones, supply),
        "step_stray_cycles": stray_cycles(time, wave, moments, edges, tones, supply),
        "code_steps": len(moments),
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
