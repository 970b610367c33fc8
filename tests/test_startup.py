import pytest

from measure import startup
from measure.wave import MeasureError
from conftest import square, write_record


def record(path, good_from, stop=400e-9, late=0.0):
    good, bad = square(440e6, delay=0.2e-9), square(440e6, delay=0.2e-9, duty=0.7)
    carrier = square(440e6, high=0.8, delay=0.2e-9)
    columns = {
        "v(vdd_source)": lambda t: 1.8 * min(t / 100e-9, 1.0),
        "v(car_lo_source)": lambda t: carrier(t) if t >= late else 0.0,
        "out_lo": lambda t: good(t) if t >= good_from else bad(t),
        "out_hi": good,
        **{gate: (lambda t: 0.3 if t < 90e-9 else 0.05) for gate in startup.GATES},
    }
    return write_record(path, columns, step=10e-12, stop=stop)


def test_settle_counts_from_the_ramp_end(tmp_path):
    path = record(tmp_path / "a.dat", 250e-9)
    settled, since_carrier, _, _ = startup.case(path)
    assert settled == pytest.approx(150e-9, abs=2.5e-9)
    assert since_carrier == pytest.approx(150e-9, abs=2.5e-9)


def test_late_carriers_count_from_their_start(tmp_path):
    # ramp ends at 100 ns, carriers start at 250 ns, output good from 300 ns
    settled, since_carrier, _, _ = startup.case(record(tmp_path / "a.dat", 300e-9, late=250e-9))
    assert settled == pytest.approx(200e-9, abs=2.5e-9)
    assert since_carrier == pytest.approx(50e-9, abs=2.5e-9)


def enable_record(path, lo_from, hi_from, enable=200e-9, stop=500e-9, resting=0.0):
    good = square(420e6, delay=0.2e-9)
    bad = square(420e6, delay=0.2e-9, duty=0.3)

    def output(good_from):
        return lambda t: resting if t < enable else (good(t) if t >= good_from else bad(t))

    columns = {
        "v(vdd_source)": lambda t: 1.8,
        "v(en_source)": lambda t: 0.0 if t < enable else min((t - enable) / 300e-12, 1.0) * 1.8,
        "out_lo": output(lo_from),
        "out_hi": output(hi_from),
    }
    return write_record(path, columns, step=10e-12, stop=stop)


def test_settle_from_en_counts_from_the_en_rise(tmp_path):
    settled, resting = startup.enable_case(enable_record(tmp_path / "a.dat", 300e-9, 250e-9))
    assert settled == pytest.approx(100e-9, abs=2.5e-9)
    assert resting == pytest.approx(0.0)


def test_settle_from_en_takes_the_later_output_in_either_order(tmp_path):
    settled, _ = startup.enable_case(enable_record(tmp_path / "a.dat", 250e-9, 330e-9))
    assert settled == pytest.approx(130e-9, abs=2.5e-9)


def test_output_high_before_en_is_reported(tmp_path):
    _, resting = startup.enable_case(enable_record(tmp_path / "a.dat", 300e-9, 250e-9, resting=0.9))
    assert resting == pytest.approx(0.9)


def test_en_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError, match="en rises 0 times"):
        startup.enable_case(enable_record(tmp_path / "a.dat", 300e-9, 250e-9, enable=600e-9))


def test_enable_record_without_en_fails(tmp_path):
    path = record(tmp_path / "a.dat", 250e-9)
    with pytest.raises(MeasureError, match="no column v\\(en_source\\)"):
        startup.enable_case(path)


def test_the_later_output_sets_the_figure(tmp_path):
    (tmp_path / "run").mkdir()
    record(tmp_path / "run" / startup.RECORDS[0], 150e-9)
    record(tmp_path / "run" / startup.RECORDS[1], 300e-9, late=250e-9)
    enable_record(tmp_path / "run" / startup.RECORDS[2], 300e-9, 250e-9)
    values = startup.figures(tmp_path / "run")
    assert values["settle_running_ns"] == pytest.approx(50, abs=2.5)
    assert values["settle_late_ns"] == pytest.approx(200, abs=2.5)
    assert values["settle_ns"] == pytest.approx(200, abs=2.5)
    assert values["settle_from_carrier_ns"] == pytest.approx(50, abs=2.5)
    assert values["gate_absent_max_v"] == pytest.approx(0.05)
    assert values["gate_ramp_max_v"] == pytest.approx(0.3)
    assert values["settle_from_en_ns"] == pytest.approx(100, abs=2.5)


def test_unsettled_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="not settled"):
        startup.case(record(tmp_path / "a.dat", 500e-9))


def test_missing_startup_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        startup.figures(tmp_path)
