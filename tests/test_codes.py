import math

import pytest

from measure import codes
from measure.wave import MeasureError
from conftest import square, write_record


@pytest.mark.parametrize("swap", [False, True])
def test_smallest_step_in_either_order(swap):
    rising = {(code, 0): -20.0 + code for code in range(1, 16)}
    rising[9, 0] = rising[8, 0] - 0.3  # one step down
    rising[4, 0] = rising[3, 0] + 0.1
    if swap:
        rising = {(code, 1): value for (code, _), value in rising.items()}
    assert min(codes.monotonic_steps(rising)) == pytest.approx(-0.3)


def test_steps_compare_one_tone_only():
    # the 440 MHz tone is 1 dB weaker, which must not read as a step down
    powers = {(1, 0): -12.0, (2, 1): -12.5, (3, 0): -11.0}
    assert codes.monotonic_steps(powers) == [pytest.approx(1.0)]


def test_windows_start_after_the_later_change():
    edges = [50e-9, 100e-9, 150e-9, 200e-9]
    steps = [(52e-9, 1), (152.5e-9, 2)]
    found = codes.windows(edges, [0, 1, 0, 1], steps, 300e-9)
    assert found == [
        (pytest.approx(77e-9), pytest.approx(102e-9), 0, 1),
        (pytest.approx(125e-9), pytest.approx(152e-9), 1, 1),
        (pytest.approx(177.5e-9), pytest.approx(202e-9), 0, 2),
    ]


def test_a_step_just_after_the_next_edge_leaves_the_bit_whole():
    found = codes.windows([0.0, 50e-9, 100e-9], [1, 0, 1], [(50.5e-9, 3)], 200e-9)
    assert found[0] == (pytest.approx(25e-9), pytest.approx(52e-9), 1, 0)
    assert found[1][3] == 3


def test_power_by_tone_and_code(tmp_path):
    # 0.4 V peak at 420 MHz, then 0.2 V at 440 MHz from 3 ns after the edge: 0.4 V into 50 ohm is 1.6 mW
    def antenna(moment):
        if moment < 53e-9:
            return 0.4 * math.sin(2 * math.pi * 420e6 * moment)
        return 0.2 * math.sin(2 * math.pi * 440e6 * moment)

    record = codes.read(write_record(tmp_path / "p.dat", {"v(ant)": antenna}, step=10e-12, stop=102e-9), ["v(ant)"])
    powers = codes.power_by_code(record["time"], record["v(ant)"], codes.windows([0.0, 50e-9, 100e-9], [0, 1, 0], [], 102e-9))
    assert powers[0, 0] == pytest.approx(10 * math.log10(0.4 ** 2 / 100 / 1e-3), abs=0.01)
    assert powers[0, 1] - powers[0, 0] == pytest.approx(-6.02, abs=0.01)


def test_short_spans_are_not_measured(tmp_path):
    record = codes.read(write_record(tmp_path / "p.dat", {"v(ant)": lambda moment: 0.0}, stop=60e-9), ["v(ant)"])
    assert codes.power_by_code(record["time"], record["v(ant)"], [(0.0, 10e-9, 0, 1)]) == {}


def test_code_steps_group_the_pins_of_one_step(tmp_path):
    # 1 to 2 moves two pins 0.2 ns apart; 2 to 3 moves one
    def pin(*spans):
        return lambda moment: 1.8 if any(begin <= moment < end for begin, end in spans) else 0.0

    columns = {"v(code0_source)": pin((10e-9, 20.2e-9), (30e-9, 1.0)), "v(code1_source)": pin((20e-9, 1.0)),
               "v(code2_source)": pin(), "v(code3_source)": pin()}
    record = codes.read(write_record(tmp_path / "c.dat", columns, step=50e-12, stop=40e-9), codes.PINS)
    steps = codes.code_steps(record["time"], record, 1.8)
    assert [code for _, code in steps] == [1, 2, 3]
    assert steps[1][0] == pytest.approx(20.2e-9, abs=0.1e-9)


@pytest.mark.parametrize("late", ["g0", "g3"])
def test_skew_of_a_late_gate(tmp_path, late):
    columns = {gate: square(420e6, delay=1e-9 + (30e-12 if gate == late else 0.0)) for gate in codes.GATES}
    record = codes.read(write_record(tmp_path / "s.dat", columns, step=5e-12, stop=20e-9), codes.GATES)
    assert codes.skew(record["time"], record, 2e-9, 18e-9, 1.8) == pytest.approx(30e-12, abs=1e-12)


def gate_record(tmp_path, active):
    """Four gates over two 50 ns spans, each gate switching at 420 MHz where active says so."""
    def gate(bit):
        wave = square(420e6, delay=1e-9)
        return lambda moment: wave(moment) if active[bit][min(int(moment // 50e-9), 1)] else 0.0

    columns = {name: gate(bit) for bit, name in enumerate(codes.GATES)}
    return codes.read(write_record(tmp_path / "g.dat", columns, step=20e-12, stop=100e-9), codes.GATES)


@pytest.mark.parametrize("spans, errors", [
    ([(5e-9, 45e-9, 0, 5), (55e-9, 95e-9, 1, 10)], 0),   # gates follow codes 5 then 10
    ([(5e-9, 45e-9, 0, 10), (55e-9, 95e-9, 1, 5)], 8),   # codes swapped: every gate wrong in both spans
    ([(5e-9, 45e-9, 0, 7), (55e-9, 95e-9, 1, 10)], 1),   # bit 1 set but g1 idle in the first span
])
def test_gate_map_errors(tmp_path, spans, errors):
    # g0 and g2 switch in the first span, g1 and g3 in the second
    record = gate_record(tmp_path, [(1, 0), (0, 1), (1, 0), (0, 1)])
    assert codes.gate_map_errors(record["time"], record, spans, 1.8) == errors


def test_missing_codes_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        codes.figures(tmp_path / "codes.dat")
