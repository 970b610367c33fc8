import bisect
import math

import pytest

from measure import edge
from measure.wave import MeasureError
from conftest import square, write_record

EDGES = (100.15e-9, 150.15e-9)  # data 0 -> 1, then 1 -> 0
PERIOD = {0: 1 / 420e6, 1: 1 / 440e6}
DELAY = 2.7e-9


def antenna_from(moments):
    """A unit sine whose rising zero crossings fall exactly on moments."""
    def wave(moment):
        index = bisect.bisect_right(moments, moment) - 1
        if index < 0 or index + 1 >= len(moments):
            return 0.0
        share = (moment - moments[index]) / (moments[index + 1] - moments[index])
        return math.sin(2 * math.pi * share)
    return wave


def antenna_crossings(stretch):
    """Tone 0, then tone 1 from the first edge, then tone 0 from the second; the third cycle after
    each edge is stretched by stretch[edge index]."""
    moments, moment, tone = [], 40e-9 + DELAY, 0
    while moment < 180e-9:
        moments.append(moment)
        for index, at in enumerate(EDGES):
            if at + DELAY <= moment < at + 50e-9:
                tone = 1 - index
        after = [index for index, at in enumerate(EDGES) if moment >= at]
        step = PERIOD[tone]
        if after:
            count = sum(1 for each in moments if each >= EDGES[after[-1]])
            if count == 3:
                step *= 1 + stretch[after[-1]]
        moment += step
    return moments


def record(path, notch=(0.0, 0.0), stretch=(0.0, 0.0), select_delay=(0.6e-9, 0.6e-9)):
    low, high = square(420e6, delay=0.45e-9), square(440e6, delay=0.48e-9)

    def select(moment):
        for index, at in enumerate(EDGES):
            begin = at + select_delay[index]
            if begin <= moment < begin + 40e-12:
                share = (moment - begin) / 40e-12
                return 1.8 * (share if index == 0 else 1 - share)
        return 1.8 if EDGES[0] + select_delay[0] + 40e-12 <= moment < EDGES[1] + select_delay[1] else 0.0

    def gate(moment):
        shifted = moment - 0.3e-9
        value = high(shifted) if select(shifted) > 0.9 else low(shifted)
        for index, at in enumerate(EDGES):
            start = at + 0.3e-9 + 0.45e-9 + 0.3e-9
            if notch[index] and start <= moment < start + notch[index]:
                return 0.0
        return value

    columns = {
        "v(ant)": antenna_from(antenna_crossings(stretch)),
        "v(ref_source)": square(20e6, delay=0.15e-9, edge=300e-12),
        "v(data_source)": lambda t: 1.8 if 55.15e-9 <= t < 105.15e-9 else 0.0,
        "v(vdd_source)": lambda t: 1.8,
        "sel": select,
        "sel_b": lambda t: 1.8 - select(t),
        "car_lo": low,
        "car_hi": high,
        **{name: gate for name in edge.GATES},
    }
    return write_record(path, columns, step=10e-12, start=40e-9, stop=175e-9)


def test_clean_change(tmp_path):
    values = edge.figures(record(tmp_path / "edge.dat"))
    assert values["data_edges"] == 2
    assert values["pulse_min_pct"] == pytest.approx(0.5 / 440e6 / PERIOD[0] * 100, abs=1.5)
    assert values["period_error_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_the_shorter_notch_wins_in_either_order(tmp_path, order):
    notch = (0.2e-9, 0.5e-9) if order == 0 else (0.5e-9, 0.2e-9)
    tone = 1 if order == 0 else 0  # tone after the edge that holds the short notch
    values = edge.figures(record(tmp_path / "edge.dat", notch=notch))
    assert values["pulse_min_pct"] == pytest.approx(0.2e-9 / PERIOD[tone] * 100, abs=0.5)


@pytest.mark.parametrize("stretch", [(0.03, 0.01), (0.01, 0.03), (-0.03, 0.01)])
def test_third_period_error_takes_the_worse_edge(tmp_path, stretch):
    values = edge.figures(record(tmp_path / "edge.dat", stretch=stretch))
    assert values["period_error_pct"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("delays", [(0.6e-9, 0.9e-9), (0.9e-9, 0.6e-9)])
def test_select_margin_takes_the_later_select(tmp_path, delays):
    # carriers rise 0.30 and 0.33 ns after the edge; the 440 MHz one falls first
    earlier_fall = 0.33e-9 + 0.5 / 440e6
    values = edge.figures(record(tmp_path / "edge.dat", select_delay=delays))
    assert values["select_margin_ns"] == pytest.approx((earlier_fall - 0.9e-9 - 0.036e-9) * 1e9, abs=0.005)


def test_select_after_the_fall_gives_a_negative_margin(tmp_path):
    values = edge.figures(record(tmp_path / "edge.dat", select_delay=(1.8e-9, 0.6e-9)))
    assert values["select_margin_ns"] < -0.2


def test_record_without_a_data_change_fails(tmp_path):
    path = record(tmp_path / "edge.dat")
    lines = path.read_text().split("\n")
    column = lines[0].split().index("v(data_source)")
    flat = [lines[0]] + [" ".join(f if i != column else "0.0" for i, f in enumerate(line.split())) for line in lines[1:] if line]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(MeasureError, match="never changes"):
        edge.figures(path)


def test_record_with_one_data_edge_fails(tmp_path):
    # cut before the edge back to 420 MHz at 150 ns
    path = record(tmp_path / "edge.dat")
    lines = path.read_text().split("\n")
    kept = [lines[0]] + [line for line in lines[1:] if line and float(line.split()[0]) < 140e-9]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="not one to each tone"):
        edge.figures(path)


def test_missing_edge_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        edge.figures(tmp_path / "edge.dat")
