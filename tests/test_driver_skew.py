import pytest

from measure import driver_skew
from measure.wave import MeasureError
from conftest import CASES, square, write_record

PERIOD = 1 / 440e6
START = 1e-9
DELAY = 0.3e-9


def record(path, rise_delays=None, fall_delays=None, stop=18.5e-9, stuck=None):
    """Carrier rising at START + k*PERIOD, and each gate high from DELAY after a carrier rise plus its
    rise delay to half a period after that rise plus its fall delay. Delays are in seconds, by gate;
    a pair (delay, cycle) applies to that cycle alone, counted from the carrier's first rise."""
    rise_delays, fall_delays = rise_delays or {}, fall_delays or {}

    def offset(delays, gate, cycle):
        value = delays.get(gate, 0.0)
        if isinstance(value, tuple):
            return value[0] if value[1] == cycle else 0.0
        return value

    def gate_wave(gate):
        def wave(moment):
            if gate == stuck:
                return 0.0
            cycle = int((moment - START) // PERIOD)
            if cycle < 0:
                return 0.0
            base = START + cycle * PERIOD + DELAY
            rise = base + offset(rise_delays, gate, cycle)
            fall = base + PERIOD / 2 + offset(fall_delays, gate, cycle)
            return 1.8 if rise <= moment < fall else 0.0
        return wave

    columns = {
        "v(supply)": lambda t: 1.8,
        "v(car)": square(440e6, delay=START, edge=100e-12),
        **{f"v({gate})": gate_wave(gate) for gate in driver_skew.GATES},
    }
    return write_record(path, columns, step=1e-12, stop=stop)


def test_aligned_gates_have_no_skew(tmp_path):
    values = driver_skew.figures(record(tmp_path / "s.dat"))
    assert values["gate_skew_ps"] == pytest.approx(0, abs=0.01)


def test_known_rise_spread(tmp_path):
    values = driver_skew.figures(record(tmp_path / "s.dat", rise_delays={"g0_0": -4e-12, "g3_7": 9e-12}))
    assert values["gate_rise_skew_ps"] == pytest.approx(13, abs=0.01)
    assert values["gate_fall_skew_ps"] == pytest.approx(0, abs=0.01)
    assert values["gate_skew_ps"] == pytest.approx(13, abs=0.01)


def test_a_late_fall_in_one_cycle_sets_the_skew(tmp_path):
    values = driver_skew.figures(record(tmp_path / "s.dat", fall_delays={"g2_1": (17e-12, 5)}))
    assert values["gate_fall_skew_ps"] == pytest.approx(17, abs=0.01)
    assert values["gate_rise_skew_ps"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("rise, fall, expected", [(6e-12, 11e-12, 11), (11e-12, 6e-12, 11)])
def test_the_larger_of_rise_and_fall_is_reported(tmp_path, rise, fall, expected):
    values = driver_skew.figures(record(tmp_path / "s.dat", rise_delays={"g1_1": rise}, fall_delays={"g3_2": fall}))
    assert values["gate_skew_ps"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, last", [("g0_0", "g3_7"), ("g3_7", "g0_0")])
def test_spread_does_not_depend_on_gate_order(tmp_path, first, last):
    values = driver_skew.figures(record(tmp_path / "s.dat", rise_delays={first: 8e-12, last: -3e-12}))
    assert values["gate_rise_skew_ps"] == pytest.approx(11, abs=0.01)


def test_cycles_before_the_window_are_left_out(tmp_path):
    # cycle 2 precedes the window (cycles 3 to 6), cycle 7 follows it
    values = driver_skew.figures(record(tmp_path / "s.dat", rise_delays={"g2_0": (40e-12, 2), "g2_2": (40e-12, 7)}))
    assert values["gate_skew_ps"] == pytest.approx(0, abs=0.01)


def test_a_gate_that_never_switches_fails(tmp_path):
    with pytest.raises(MeasureError, match="g1_0"):
        driver_skew.figures(record(tmp_path / "s.dat", stuck="g1_0"))


def test_a_record_cut_inside_the_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="whole gate pulses"):
        driver_skew.figures(record(tmp_path / "s.dat", stop=15e-9))


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        driver_skew.figures(tmp_path / "s.dat")
    with pytest.raises(MeasureError):
        driver_skew.figures(CASES / "garbled.dat")
    path = record(tmp_path / "s.dat")
    lines = path.read_text().split("\n")
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        driver_skew.figures(path)
