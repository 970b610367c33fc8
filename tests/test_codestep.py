import pytest

from measure import codestep
from measure.wave import MeasureError
from conftest import square, write_record

STEPS = (60.75e-9, 110.75e-9)


def record(path, cut=(None, None), stray=(None, None), late=0):
    """Code 7 and 8 alternating at STEPS, tone 0 throughout. The gates take a step at the second
    carrier rise after it. cut[i] shortens the first gate pulse after step i to that width, and
    stray[i] runs that code in place of the new one in the cycle that begins late periods after the
    first cycle of step i."""
    carrier = square(420e6, delay=0.45e-9)
    period = 1 / 420e6

    def first_rise(step):
        return 0.45e-9 + period * (int((step - 0.45e-9) / period) + 1)

    def running(moment):
        """Code that the gates run in the carrier cycle at moment."""
        code = 7
        for index, step in enumerate(STEPS):
            taken = first_rise(step) + period
            if moment >= taken - period / 4:
                code = 8 if index == 0 else 7
                stray_start = taken + late * period - period / 4
                if stray[index] is not None and stray_start <= moment < stray_start + period:
                    code = stray[index]
        return code

    def gate(bit):
        def wave(moment):
            for index, step in enumerate(STEPS):
                rise = first_rise(step)
                if cut[index] is not None and rise + cut[index] <= moment < rise + period / 2:
                    return 0.0
            return carrier(moment) if running(moment) >> bit & 1 else 0.0
        return wave

    def pin(high_between):
        return lambda t: 1.8 if high_between(t) else 0.0

    eight = lambda t: STEPS[0] <= t < STEPS[1]
    columns = {
        "v(ref_source)": square(20e6, delay=0.15e-9, edge=300e-12),
        "v(data_source)": lambda t: 0.0,
        "v(vdd_source)": lambda t: 1.8,
        "v(code0_source)": pin(lambda t: not eight(t)),
        "v(code1_source)": pin(lambda t: not eight(t)),
        "v(code2_source)": pin(lambda t: not eight(t)),
        "v(code3_source)": pin(eight),
        **{name: gate(bit) for bit, name in enumerate(codestep.GATES)},
    }
    return write_record(path, columns, step=10e-12, start=40e-9, stop=125e-9)


def test_clean_steps_give_half_periods(tmp_path):
    values = codestep.figures(record(tmp_path / "c.dat"))
    assert values["code_steps"] == 2
    assert values["step_pulse_min_pct"] == pytest.approx(50.0, abs=1.0)
    assert values["step_stray_cycles"] == 0


@pytest.mark.parametrize("stray", [(15, None), (None, 15), (0, None), (15, 0)])
def test_a_cycle_at_neither_code_is_counted(tmp_path, stray):
    values = codestep.figures(record(tmp_path / "c.dat", stray=stray))
    assert values["step_stray_cycles"] == sum(code is not None for code in stray)


def test_a_step_one_cycle_late_is_not_counted(tmp_path):
    # 8 to 7: one more cycle of 8 before the first cycle of 7
    values = codestep.figures(record(tmp_path / "c.dat", stray=(None, 8)))
    assert values["step_stray_cycles"] == 0


def test_the_old_code_after_the_new_one_is_counted(tmp_path):
    # 7 to 8: a cycle of 7 after the first cycle of 8
    values = codestep.figures(record(tmp_path / "c.dat", stray=(7, None), late=1))
    assert values["step_stray_cycles"] == 1


@pytest.mark.parametrize("cut", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_the_shorter_cut_pulse_wins_in_either_order(tmp_path, cut):
    values = codestep.figures(record(tmp_path / "c.dat", cut=cut))
    assert values["step_pulse_min_pct"] == pytest.approx(0.3e-9 * 420e6 * 100, abs=1.0)


def test_missing_gate_column_fails(tmp_path):
    path = record(tmp_path / "c.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(MeasureError):
        codestep.figures(path)


def test_missing_codestep_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        codestep.figures(tmp_path / "c.dat")
