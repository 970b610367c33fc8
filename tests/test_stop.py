import math

import pytest

from measure import stop
from measure.wave import MeasureError
from conftest import CASES, square, write_record

PERIOD = 1 / 420e6
HOLD, RELEASE = 80e-9, 104e-9


def bump(centre, height, width=0.5e-9):
    return lambda t: height * math.exp(-((t - centre) / width) ** 2)


def gate_wave(after, before=square(420e6, delay=0.3e-9)):
    return lambda t: before(t) if t < HOLD else (0.0 if t < RELEASE + 0.6e-9 else after(t))


def record(path, gates=None, drain=None, held=None, stop_at=150e-9):
    normal = lambda t: 0.65 + 0.65 * math.sin(2 * math.pi * 420e6 * t) if t < HOLD else 0.35
    drain = drain or (lambda t: normal(t) + bump(85e-9, 1.85)(t) + bump(140e-9, 2.65)(t))
    held = held or (lambda t: 1.0 if HOLD <= t < RELEASE else 0.0)
    gates = gates or {}
    columns = {
        "v(drain)": drain,
        "v(vdd_source)": lambda t: 1.8,
        "held": held,
        **{name: gates.get(name, gate_wave(square(420e6, delay=0.3e-9))) for name in stop.GATES},
    }
    return write_record(path, columns, step=10e-12, start=50e-9, stop=stop_at)


def test_drain_peak_inside_the_stop_window_only(tmp_path):
    values = stop.figures(record(tmp_path / "a.dat"))
    assert values["drain_peak_stop_v"] == pytest.approx(2.2, abs=0.01)
    assert values["drain_peak_before_v"] == pytest.approx(1.3, abs=0.01)
    assert values["stopped_ns"] == pytest.approx(24, abs=0.05)
    assert values["period_ns"] == pytest.approx(PERIOD * 1e9, rel=1e-3)


def test_whole_pulses_after_restart(tmp_path):
    values = stop.figures(record(tmp_path / "a.dat"))
    assert values["pulse_after_restart_pct"] == pytest.approx(50, abs=1)
    assert values["restart_runts"] == 0


def test_short_pulses_before_the_restart_do_not_count(tmp_path):
    # 30 % pulses in normal running, 45 % after the restart
    before = square(420e6, delay=0.3e-9, duty=0.3)
    gates = {name: gate_wave(square(420e6, delay=0.3e-9, duty=0.45), before) for name in stop.GATES}
    values = stop.figures(record(tmp_path / "a.dat", gates=gates))
    assert values["pulse_after_restart_pct"] == pytest.approx(45, abs=1)


@pytest.mark.parametrize("short", ["g0", "g3"])
def test_the_shortest_gate_sets_the_figure_in_either_position(tmp_path, short):
    gates = {short: gate_wave(square(420e6, delay=0.3e-9, duty=0.3))}
    values = stop.figures(record(tmp_path / "a.dat", gates=gates))
    assert values["pulse_after_restart_pct"] == pytest.approx(30, abs=1)


def test_a_high_runt_counts_as_no_pulse(tmp_path):
    runt = bump(RELEASE + 1.5e-9, 0.6, 0.2e-9)
    gates = {"g2": lambda t: gate_wave(square(420e6, delay=0.3e-9))(t) if t < RELEASE else
             (runt(t) if t < RELEASE + 3e-9 else square(420e6, delay=0.3e-9)(t))}
    values = stop.figures(record(tmp_path / "a.dat", gates=gates))
    assert values["restart_runts"] == 1
    assert values["pulse_after_restart_pct"] == 0


def test_a_low_runt_counts_as_no_pulse(tmp_path):
    dip = bump(RELEASE + 2e-9, 0.5, 0.2e-9)
    gates = {"g1": lambda t: gate_wave(square(420e6, delay=0.3e-9))(t) if t < RELEASE + 1e-9 else
             (1.8 - dip(t) if t < RELEASE + 3e-9 else square(420e6, delay=0.3e-9)(t))}
    values = stop.figures(record(tmp_path / "a.dat", gates=gates))
    assert values["restart_runts"] >= 1
    assert values["pulse_after_restart_pct"] == 0


def test_gates_that_resume_late_are_searched_from_their_first_rise(tmp_path):
    late = square(420e6, delay=0.3e-9, duty=0.45)
    gates = {name: gate_wave(lambda t: late(t) if t >= RELEASE + 10e-9 else 0.0) for name in stop.GATES}
    values = stop.figures(record(tmp_path / "a.dat", gates=gates))
    assert values["resume_ns"] == pytest.approx(10.6, abs=0.3)
    assert values["pulse_after_restart_pct"] == pytest.approx(45, abs=1)


def test_gates_that_never_resume_give_zero(tmp_path):
    gates = {name: gate_wave(lambda t: 0.0) for name in stop.GATES}
    values = stop.figures(record(tmp_path / "a.dat", gates=gates))
    assert values["restart_pulses"] == 0
    assert values["pulse_after_restart_pct"] == 0


def test_a_stop_with_no_restart_fails(tmp_path):
    path = record(tmp_path / "a.dat", held=lambda t: 1.0 if t >= HOLD else 0.0)
    with pytest.raises(MeasureError, match="one stop and one later restart"):
        stop.figures(path)


def test_a_record_cut_after_the_restart_fails(tmp_path):
    with pytest.raises(MeasureError, match="record ends"):
        stop.figures(record(tmp_path / "a.dat", stop_at=110e-9))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        stop.figures(tmp_path / "stop.dat")
    with pytest.raises(MeasureError):
        stop.figures(CASES / "garbled.dat")
