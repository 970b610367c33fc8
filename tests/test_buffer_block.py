import math

import pytest

from measure import buffer_block
from measure.wave import MeasureError
from conftest import CASES, square, write_record

PERIOD = 1 / 420e6


def record(path, delay=190e-12, duty=0.515, current=32e-6, output=None):
    source = square(420e6, high=0.8, delay=0.2e-9, edge=100e-12)
    columns = {
        "v(car_source)": source,
        "v(out)": output or square(420e6, delay=0.2e-9 + delay, duty=duty),
        "v(supply)": lambda t: 1.8,
        "supply_current": lambda t: current + 20e-6 * math.sin(2 * math.pi * 420e6 * t),
    }
    return write_record(path, columns, step=5e-12, stop=20e-9)


def test_known_duty_delay_and_current(tmp_path):
    values = buffer_block.figures(record(tmp_path / "b.dat"))
    assert values["duty_pct"] == pytest.approx(51.5, abs=0.05)
    assert values["delay_ps"] == pytest.approx(190, abs=1)
    assert values["supply_ua"] == pytest.approx(32, abs=0.3)


def test_delay_is_taken_on_the_rising_edge(tmp_path):
    # with 60 % duty the falling output edge lags its source edge by a further 0.1 period
    values = buffer_block.figures(record(tmp_path / "b.dat", delay=150e-12, duty=0.6))
    assert values["delay_ps"] == pytest.approx(150, abs=1)
    assert values["duty_pct"] == pytest.approx(60, abs=0.05)


def test_an_inverted_output_shows_half_a_period_more_delay(tmp_path):
    inverted = square(420e6, delay=0.2e-9 + 190e-12 + PERIOD / 2)
    values = buffer_block.figures(record(tmp_path / "b.dat", output=inverted))
    assert values["delay_ps"] == pytest.approx(190 + PERIOD / 2 * 1e12, abs=1)


def test_drifting_duty_fails_as_unsettled(tmp_path):
    early, late = square(420e6, delay=0.39e-9, duty=0.56), square(420e6, delay=0.39e-9, duty=0.51)
    with pytest.raises(MeasureError, match="not settled"):
        buffer_block.figures(record(tmp_path / "b.dat", output=lambda t: early(t) if t < 10e-9 else late(t)))


def test_output_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError):
        buffer_block.figures(record(tmp_path / "b.dat", output=lambda t: 0.0))


def test_current_into_the_supply_fails(tmp_path):
    with pytest.raises(MeasureError, match="supply current"):
        buffer_block.figures(record(tmp_path / "b.dat", current=-32e-6))


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path / "b.dat")
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        buffer_block.figures(path)


def test_record_of_another_bench_fails():
    with pytest.raises(MeasureError, match="no column"):
        buffer_block.figures(CASES / "short_line.dat")


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        buffer_block.figures(tmp_path / "b.dat")
