import math

import pytest

from measure import fsk
from measure.wave import MeasureError
from conftest import write_record

EDGE0 = 50.15e-9
BIT = 50e-9
FREQUENCY = {0: 420e6, 1: 440e6}


def antenna_crossings(bits, delay):
    """Rising zero crossings of a tone that follows bits, one bit a reference period, delayed."""
    moments = []
    for index, bit in enumerate(bits):
        start, stop = EDGE0 + index * BIT + delay, EDGE0 + (index + 1) * BIT + delay
        moment = start
        while moment < stop - 1e-15:
            moments.append(moment)
            moment += 1 / FREQUENCY[bit]
    return moments


def edges(count):
    return [EDGE0 + index * BIT for index in range(count)]


@pytest.mark.parametrize("bits", [[0, 1, 0], [1, 0, 1], [0, 0, 1, 1], [1, 1, 0, 0]])
def test_21_and_22_cycle_bits_in_both_orders(bits):
    assert fsk.decide(antenna_crossings(bits, 2.7e-9), edges(len(bits))) == bits


@pytest.mark.parametrize("bits", [[0, 1, 0], [1, 0, 1]])
def test_a_crossing_on_the_window_edge(bits):
    # the delay puts the tenth-nanosecond crossing exactly on the window start
    delay = fsk.WINDOW[0] - 4 / FREQUENCY[bits[0]]
    moments = antenna_crossings(bits, delay)
    assert any(abs(moment - (EDGE0 + fsk.WINDOW[0])) < 1e-15 for moment in moments)
    assert fsk.decide(moments, edges(len(bits))) == bits


def test_a_counted_cycle_rule_would_have_failed_here():
    # 21.06 and 21.94 cycles land in a reference-aligned window after a tone change
    moments = antenna_crossings([1, 0, 1, 0], 2.9e-9)
    whole_period = [sum(EDGE0 + k * BIT <= m < EDGE0 + (k + 1) * BIT for m in moments) for k in range(4)]
    assert whole_period != [22, 21, 22, 21]
    assert fsk.decide(moments, edges(4)) == [1, 0, 1, 0]


def test_too_few_crossings_fail():
    with pytest.raises(MeasureError, match="crossings"):
        fsk.decide(antenna_crossings([0], 2.7e-9)[:5], edges(1))


def stream_record(path, bits, wrong=None, delay=2.7e-9, amplitude=(0.2, 0.2), rail_current=(-0.4e-3, -0.4e-3),
                  supply=lambda moment, bit: 1.8):
    """A whole-path record: phase-continuous antenna tone, reference, data, supplies and the
    core's supply, each tone from delay after its reference edge."""
    def data(moment):
        index = math.floor((moment - 5e-9) / BIT)
        return 1.8 if 0 <= index < len(bits) and bits[index] else 0.0

    sent = [bit if index != wrong else 1 - bit for index, bit in enumerate(bits)]

    def tone(moment):
        index = math.floor((moment - EDGE0 - delay) / BIT)
        return sent[index] if 0 <= index < len(sent) else 0

    def antenna(moment):
        phase, time = 0.0, delay
        index = 0
        while True:
            end = EDGE0 + index * BIT + delay
            bit = sent[index - 1] if 1 <= index <= len(sent) else 0
            if moment < end:
                return amplitude[bit] * math.sin(phase + 2 * math.pi * FREQUENCY[bit] * (moment - time))
            phase += 2 * math.pi * FREQUENCY[bit] * (end - time)
            time, index = end, index + 1

    columns = {
        "v(ant)": antenna,
        "v(ref_source)": lambda t: 1.8 if ((t - 0.15e-9) % BIT) < BIT / 2 else 0.0,
        "v(data_source)": data,
        "i(vvdd)": lambda t: -0.2e-3,
        "i(vvpa)": lambda t: rail_current[tone(t)],
        "v(vdd_source)": lambda t: 1.8,
        "v(vpa_source)": lambda t: 0.35,
        "supply": lambda t: supply(t, tone(t)),
    }
    return write_record(path, columns, step=20e-12, start=40e-9, stop=len(bits) * BIT + 46e-9)


def test_stream_without_errors(tmp_path):
    values = fsk.figures(stream_record(tmp_path / "fsk.dat", [0, 1, 1, 0, 1]))
    assert values["bit_errors"] == 0
    assert values["bits"] == 5
    assert values["total_power_mw"] == pytest.approx(0.5, rel=1e-6)
    assert values["energy_pj_per_bit"] == pytest.approx(25.0, rel=1e-6)


def test_stream_with_one_wrong_tone(tmp_path):
    assert fsk.figures(stream_record(tmp_path / "fsk.dat", [0, 1, 1, 0, 1], wrong=2))["bit_errors"] == 1


def test_stream_of_one_tone_fails(tmp_path):
    with pytest.raises(MeasureError, match="one tone"):
        fsk.figures(stream_record(tmp_path / "fsk.dat", [1, 1, 1, 1, 1]))


def test_missing_stream_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        fsk.figures(tmp_path / "fsk.dat")


@pytest.mark.parametrize("swing", [(0.030, 0.010), (0.010, 0.030)])
def test_supply_ripple_by_tone_in_both_orders(tmp_path, swing):
    def supply(moment, bit):
        return 1.8 + swing[bit] * math.sin(2 * math.pi * 430e6 * moment)
    values = fsk.figures(stream_record(tmp_path / "fsk.dat", [0, 1, 1, 0, 1], delay=0.0, supply=supply))
    assert values["supply_ripple_tone0_mv"] == pytest.approx(1e3 * swing[0], abs=0.3)
    assert values["supply_ripple_tone1_mv"] == pytest.approx(1e3 * swing[1], abs=0.3)
    assert values["supply_ripple_mv"] == pytest.approx(30.0, abs=0.3)


def test_supply_ripple_is_taken_about_the_mean_of_the_bits(tmp_path):
    # tone 1 sits 20 mV above tone 0 and the bits hold two periods of each
    values = fsk.figures(stream_record(tmp_path / "fsk.dat", [0, 1, 1, 0, 1], delay=0.0,
                                       supply=lambda moment, bit: 1.79 + 0.02 * bit))
    assert values["supply_ripple_tone0_mv"] == pytest.approx(10.0, abs=0.3)
    assert values["supply_ripple_tone1_mv"] == pytest.approx(10.0, abs=0.3)


@pytest.mark.parametrize("amplitude", [(0.2, 0.1), (0.1, 0.2)])
def test_global_efficiency_by_tone(tmp_path, amplitude):
    # tone 0 draws 0.2 mA at 1.8 V and 0.4 mA at 0.35 V, 0.5 mW; tone 1 0.8 mA on the rail, 0.64 mW
    values = fsk.figures(stream_record(tmp_path / "fsk.dat", [0, 1, 1, 0, 1], delay=0.0, amplitude=amplitude,
                                       rail_current=(-0.4e-3, -0.8e-3)))
    delivered = [a * a / 2 / 50 for a in amplitude]
    expected = [100 * delivered[0] / 0.5e-3, 100 * delivered[1] / 0.64e-3]
    assert values["global_efficiency_tone0_pct"] == pytest.approx(expected[0], rel=1e-3)
    assert values["global_efficiency_tone1_pct"] == pytest.approx(expected[1], rel=1e-3)
    assert values["global_efficiency_pct"] == pytest.approx(sum(expected) / 2, rel=1e-3)


def test_supplies_that_absorb_power_fail(tmp_path):
    with pytest.raises(MeasureError, match="no power"):
        fsk.figures(stream_record(tmp_path / "fsk.dat", [0, 1, 1, 0, 1], rail_current=(2e-3, 2e-3)))


def test_record_without_the_core_supply_fails(tmp_path):
    path = stream_record(tmp_path / "fsk.dat", [0, 1, 1, 0, 1])
    lines = path.read_text().split("\n")
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="supply"):
        fsk.figures(path)


def test_garbled_stream_record_fails(tmp_path):
    path = stream_record(tmp_path / "fsk.dat", [0, 1, 1, 0, 1])
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        fsk.figures(path)
