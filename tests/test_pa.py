import math

import pytest

from measure import pa
from measure.wave import MeasureError
from conftest import square, write_record


def record(path, frequency, second=0.002, stop=150e-9, ripple=lambda t: 0.0):
    omega = 2 * math.pi * frequency
    columns = {
        "v(ant)": lambda t: 0.2 * math.sin(omega * t) + second * math.sin(2 * omega * t),
        "v(drain)": lambda t: 0.35 + 0.9 * math.cos(omega * t),
        "gate": square(frequency, delay=0.0),
        "v(vpa_source)": lambda t: 0.35,
        "i(vvpa)": lambda t: -2e-3,
        "supply": lambda t: 1.8 + ripple(t),
    }
    return write_record(path, columns, step=10e-12, start=95e-9, stop=stop)


@pytest.mark.parametrize("frequency", [420e6, 440e6])
def test_known_tone(tmp_path, frequency):
    values = pa.figures(record(tmp_path / "pa.dat", frequency))
    assert values["frequency_mhz"] == pytest.approx(frequency / 1e6)
    assert values["pout_dbm"] == pytest.approx(10 * math.log10(0.2 ** 2 / 100 / 1e-3), abs=0.01)
    assert values["efficiency_pct"] == pytest.approx(0.4 / 0.7 * 100, abs=0.1)
    assert values["hd2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert values["drain_peak_v"] == pytest.approx(1.25, abs=1e-3)
    assert values["drain_min_v"] == pytest.approx(-0.55, abs=1e-3)
    # the gate rises at the cosine's peak
    assert values["drain_turn_on_v"] == pytest.approx(1.25, abs=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_ripple_counts_a_dip_and_a_bump_alike(tmp_path, sign):
    # a 3 mV sine at the tone and one 20 mV spike, up or down, where the sine crosses zero
    def ripple(moment):
        return 0.003 * math.sin(2 * math.pi * 420e6 * moment) + (sign * 0.020 if abs(moment - 125e-9) < 5e-12 else 0.0)
    values = pa.figures(record(tmp_path / "pa.dat", 420e6, ripple=ripple))
    assert values["supply_ripple_mv"] == pytest.approx(20.0, abs=0.2)


def test_stronger_second_harmonic_reads_higher(tmp_path):
    assert pa.figures(record(tmp_path / "pa.dat", 420e6, second=0.02))["hd2_dbc"] == pytest.approx(-20.0, abs=0.1)


def test_too_short_a_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cycles"):
        pa.figures(record(tmp_path / "pa.dat", 420e6, stop=110e-9))


def test_missing_pa_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        pa.figures(tmp_path / "pa.dat")
