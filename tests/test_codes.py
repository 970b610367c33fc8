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


def test_tone_segments_skip_the_settling_after_each_edge():
    found = codes.tone_segments([50e-9, 100e-9], [0, 1], 60e-9, 130e-9)
    assert found == [(60e-9, 100e-9, 0), (108e-9, 130e-9, 1)]


@pytest.mark.parametrize("late", ["g0", "g3"])
def test_skew_of_a_late_gate(tmp_path, late):
    columns = {gate: square(420e6, delay=1e-9 + (30e-12 if gate == late else 0.0)) for gate in codes.GATES}
    record = codes.read(write_record(tmp_path / "s.dat", columns, step=5e-12, stop=20e-9), codes.GATES)
    assert codes.skew(record["time"], record, 2e-9, 18e-9, 1.8) == pytest.approx(30e-12, abs=1e-12)


def test_missing_codes_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        codes.figures(tmp_path / "codes.dat")
