import math

import pytest

from measure.wave import MeasureError, crossings, dbm, harmonic, pulses, read
from conftest import CASES, sine, square, write_record


def test_rising_crossings_of_a_sine(tmp_path):
    record = read(write_record(tmp_path / "s.dat", {"v(a)": sine(420e6, 0.3, delay=0.1e-9)}, stop=20e-9), ["v(a)"])
    rising = crossings(record["time"], record["v(a)"], 0.0, "rise")
    assert rising[0] == pytest.approx(0.1e-9, abs=1e-12)
    assert rising[1] - rising[0] == pytest.approx(1 / 420e6, abs=1e-12)


def test_falling_crossings_are_half_a_period_later(tmp_path):
    record = read(write_record(tmp_path / "s.dat", {"v(a)": sine(440e6, 0.3)}, stop=10e-9), ["v(a)"])
    rising = crossings(record["time"], record["v(a)"], 0.0, "rise", start=1e-9)
    falling = crossings(record["time"], record["v(a)"], 0.0, "fall", start=rising[0])
    assert falling[0] - rising[0] == pytest.approx(0.5 / 440e6, abs=1e-12)


def test_harmonics_keep_their_amplitude(tmp_path):
    wave = {"v(a)": lambda t: 0.3 * math.sin(2 * math.pi * 420e6 * t) + 0.01 * math.cos(2 * math.pi * 840e6 * t)}
    record = read(write_record(tmp_path / "h.dat", wave, stop=30e-9), ["v(a)"])
    assert harmonic(record["time"], record["v(a)"], 420e6, 1e-9, 10) == pytest.approx(0.3, rel=1e-3)
    assert harmonic(record["time"], record["v(a)"], 420e6, 1e-9, 10, order=2) == pytest.approx(0.01, rel=1e-2)


def test_harmonic_window_outside_the_record_fails(tmp_path):
    record = read(write_record(tmp_path / "h.dat", {"v(a)": sine(420e6, 0.3)}, stop=10e-9), ["v(a)"])
    with pytest.raises(MeasureError):
        harmonic(record["time"], record["v(a)"], 420e6, 1e-9, 40)


def test_dbm_of_a_known_tone():
    assert dbm(0.2, 50) == pytest.approx(-3.979, abs=1e-3)
    with pytest.raises(MeasureError):
        dbm(0.0, 50)


def test_pulses_of_a_thirty_percent_square(tmp_path):
    record = read(write_record(tmp_path / "p.dat", {"v(g)": square(420e6, duty=0.3, delay=1e-9)}, stop=12e-9), ["v(g)"])
    found = pulses(record["time"], record["v(g)"], 0.9, 2e-9, 8e-9)
    highs = [width for _, width, high in found if high]
    lows = [width for _, width, high in found if not high]
    assert highs and lows
    assert all(width == pytest.approx(0.3 / 420e6, abs=2e-12) for width in highs)
    assert all(width == pytest.approx(0.7 / 420e6, abs=2e-12) for width in lows)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.dat", ["v(a)"])


def test_garbled_record_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read(CASES / "garbled.dat", ["v(ant)"])


def test_short_line_fails():
    with pytest.raises(MeasureError, match="fields"):
        read(CASES / "short_line.dat", ["v(ant)"])


def test_missing_column_fails(tmp_path):
    path = write_record(tmp_path / "c.dat", {"v(a)": sine(420e6, 0.3)}, stop=1e-9)
    with pytest.raises(MeasureError, match="no column"):
        read(path, ["v(b)"])


def test_record_without_header_fails():
    with pytest.raises(MeasureError, match="header"):
        read(CASES / "no_header.dat", ["v(ant)"])
