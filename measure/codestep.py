"""Gate pulses at code steps that arrive a fixed time after the reference edge."""

import sys

from . import run
from .codes import GATES, step_pulse_share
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


def figures(path):
    wave = read(path, ["v(ref_source)", "v(data_source)", "v(vdd_source)", *(f"v(code{bit}_source)" for bit in range(4)), *GATES])
    time = wave["time"]
    supply = max(wave["v(vdd_source)"])
    edges = crossings(time, wave["v(ref_source)"], supply / 2, "rise")
    tones = [1 if value_at(time, wave["v(data_source)"], edge) > supply / 2 else 0 for edge in edges]
    moments = [moment for moment in step_moments(time, wave, supply) if moment + 8e-9 < time[-1]]
    if not moments:
        raise MeasureError("no code step with three carrier cycles after it in the record")
    return {
        "step_pulse_min_pct": step_pulse_share(time, wave, moments, edges, tones, supply),
        "code_steps": len(moments),
    }


if __name__ == "__main__":
    sys.exit(run(figures, RECORD))
