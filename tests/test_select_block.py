import pytest

from measure import select_block
from measure.wave import MeasureError
from conftest import square, write_record

EDGES = (50.15e-9, 100.15e-9)  # data 1 -> 0, then 0 -> 1
RAMP = 40e-12


def record(path, select_delay=(0.6e-9, 0.6e-9), duty=(0.5, 0.5), data=None):
    low, high = square(420e6, delay=0.45e-9), square(440e6, delay=0.48e-9)
    low_out = square(420e6, delay=0.45e-9, duty=duty[0])
    high_out = square(440e6, delay=0.48e-9, duty=duty[1])

    def select(moment):
        for index, at in enumerate(EDGES):
            begin = at + select_delay[index]
            if begin <= moment < begin + RAMP:
                share = (moment - begin) / RAMP
                return 1.8 * (1 - share if index == 0 else share)
        if moment < EDGES[0] + select_delay[0] or moment >= EDGES[1] + select_delay[1] + RAMP:
            return 1.8
        return 0.0

    columns = {
        "v(ref_source)": square(20e6, delay=0.15e-9, edge=300e-12),
        "v(data_source)": data or (lambda t: 0.0 if 5.15e-9 <= t < 55.15e-9 else 1.8),
        "v(supply)": lambda t: 1.8,
        "sel": select,
        "sel_b": lambda t: 1.8 - select(t),
        "car_lo": low,
        "car_hi": high,
        "car_sel": lambda t: high_out(t) if select(t) > 0.9 else low_out(t),
    }
    return write_record(path, columns, step=10e-12, stop=108.2e-9)


def test_clean_select(tmp_path):
    # carriers rise 0.30 and 0.33 ns after each edge, and the 440 MHz one falls first
    earlier_fall = 0.33e-9 + 0.5 / 440e6
    values = select_block.figures(record(tmp_path / "s.dat"))
    assert values["select_margin_ns"] == pytest.approx((earlier_fall - 0.636e-9) * 1e9, abs=0.005)
    assert values["select_delay_ns"] == pytest.approx(0.636, abs=0.005)
    assert values["car_sel_duty_pct"] == pytest.approx(50, abs=0.1)


@pytest.mark.parametrize("delays", [(0.6e-9, 0.9e-9), (0.9e-9, 0.6e-9)])
def test_the_later_select_sets_margin_and_delay(tmp_path, delays):
    earlier_fall = 0.33e-9 + 0.5 / 440e6
    values = select_block.figures(record(tmp_path / "s.dat", select_delay=delays))
    assert values["select_margin_ns"] == pytest.approx((earlier_fall - 0.936e-9) * 1e9, abs=0.005)
    assert values["select_delay_ns"] == pytest.approx(0.936, abs=0.005)


def test_select_after_the_fall_gives_a_negative_margin(tmp_path):
    values = select_block.figures(record(tmp_path / "s.dat", select_delay=(0.6e-9, 1.8e-9)))
    assert values["select_margin_ns"] < -0.2


@pytest.mark.parametrize("duty, expected", [((0.53, 0.51), 53), ((0.51, 0.53), 53), ((0.47, 0.51), 47), ((0.51, 0.48), 48)])
def test_the_duty_furthest_from_half_is_reported(tmp_path, duty, expected):
    values = select_block.figures(record(tmp_path / "s.dat", duty=duty))
    assert values["car_sel_duty_pct"] == pytest.approx(expected, abs=0.1)


def test_a_glitch_on_car_sel_fails(tmp_path):
    # the select moves 2.64 ns after the edge, between the next 440 MHz rise and the 420 MHz one
    with pytest.raises(MeasureError, match="neither tone"):
        select_block.figures(record(tmp_path / "s.dat", select_delay=(2.62e-9, 0.6e-9)))


def test_record_without_a_data_change_fails(tmp_path):
    with pytest.raises(MeasureError, match="one data edge each way"):
        select_block.figures(record(tmp_path / "s.dat", data=lambda t: 1.8))


def test_record_with_one_data_change_fails(tmp_path):
    with pytest.raises(MeasureError, match="one data edge each way"):
        select_block.figures(record(tmp_path / "s.dat", data=lambda t: 0.0 if t >= 5.15e-9 else 1.8))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        select_block.figures(tmp_path / "s.dat")
