import pytest

from measure import codestep
from measure.wave import MeasureError
from conftest import square, write_record

STEPS = (60.75e-9, 110.75e-9)


def record(path, cut=(None, None)):
    """Code 7 and 8 alternating at STEPS, tone 0 throughout; cut[i] shortens the first gate pulse
    after step i to that width."""
    carrier = square(420e6, delay=0.45e-9)
    period = 1 / 420e6

    def gate(moment):
        for index, step in enumerate(STEPS):
            if cut[index] is None:
                continue
            rise = 0.45e-9 + period * (int((step - 0.45e-9) / period) + 1)
            if rise + cut[index] <= moment < rise + period / 2:
                return 0.0
        return carrier(moment)

    def bit(high_between):
        return lambda t: 1.8 if high_between(t) else 0.0

    eight = lambda t: STEPS[0] <= t < STEPS[1]
    columns = {
        "v(ref_source)": square(20e6, delay=0.15e-9, edge=300e-12),
        "v(data_source)": lambda t: 0.0,
        "v(vdd_source)": lambda t: 1.8,
        "v(code0_source)": bit(lambda t: not eight(t)),
        "v(code1_source)": bit(lambda t: not eight(t)),
        "v(code2_source)": bit(lambda t: not eight(t)),
        "v(code3_source)": bit(eight),
        **{name: gate for name in codestep.GATES},
    }
    return write_record(path, columns, step=10e-12, start=40e-9, stop=125e-9)


def test_clean_steps_give_half_periods(tmp_path):
    values = codestep.figures(record(tmp_path / "c.dat"))
    assert values["code_steps"] == 2
    assert values["step_pulse_min_pct"] == pytest.approx(50.0, abs=1.0)


@pytest.mark.parametrize("cut", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_the_shorter_cut_pulse_wins_in_either_order(tmp_path, cut):
    values = codestep.figures(record(tmp_path / "c.dat", cut=cut))
    assert values["step_pulse_min_pct"] == pytest.approx(0.3e-9 * 420e6 * 100, abs=1.0)


def test_missing_codestep_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        codestep.figures(tmp_path / "c.dat")
