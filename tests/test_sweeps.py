import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sweeps  # noqa: E402

SKEWS = [-250, -200, -150, -100, -50, 0, 50, 100, 150, 200, 250]


# RUN OUTPUT

def test_summary_figures():
    figures, failure = sweeps.parse_summary("edge", (CASES / "sweep_edge_pass.txt").read_text())
    assert failure is None
    assert figures["pulse_min_pct"] == pytest.approx(45.641)
    assert figures["period_error_pct"] == pytest.approx(0.71035)


def test_failed_run_keeps_its_reason():
    figures, failure = sweeps.parse_summary("edge", (CASES / "sweep_edge_fail.txt").read_text())
    assert figures is None
    assert "g3 has 3 pulses" in failure


def test_garbled_summary_fails():
    with pytest.raises(sweeps.SweepError, match="unreadable"):
        sweeps.parse_summary("edge", (CASES / "sweep_edge_garbled.txt").read_text())


def test_missing_summary_fails():
    with pytest.raises(sweeps.SweepError, match="found 0"):
        sweeps.parse_summary("edge", "")


def test_figure_that_is_not_a_number_is_a_failure():
    figures, failure = sweeps.parse_summary("edge", "edge tt skew=0.0: pulse_min_pct=none, period_error_pct=0.7\n")
    assert figures is None and "none" in failure


# SKEW LIMITS

def test_period_limit_on_each_side():
    # 0.7 % at zero, rising by 1 % every 100 ps late and 0.5 % every 100 ps early
    values = {skew: 0.7 + (skew / 100 if skew > 0 else -skew / 200) for skew in SKEWS}
    found = sweeps.skew_limit(values, 2.0, "above")
    assert found["late"] == "+130 ps"
    assert found["early"] == "not reached inside -250 ps"


def test_period_limit_swapped_sides():
    values = {skew: 0.7 + (-skew / 100 if skew < 0 else skew / 200) for skew in SKEWS}
    found = sweeps.skew_limit(values, 2.0, "above")
    assert found["early"] == "-130 ps"
    assert found["late"] == "not reached inside +250 ps"


def test_pulse_limit_is_a_minimum():
    # 46 % at zero, falling 2 % every 50 ps late and 1 % every 50 ps early
    values = {skew: 46 - (skew / 25 if skew > 0 else -skew / 50) for skew in SKEWS}
    found = sweeps.skew_limit(values, 40.0, "below")
    assert found["late"] == "+150 ps"
    assert found["early"] == "not reached inside -250 ps"
    values = {skew: 46 - (-skew / 25 if skew < 0 else skew / 50) for skew in SKEWS}
    assert sweeps.skew_limit(values, 40.0, "below")["early"] == "-150 ps"


def test_failed_point_before_the_limit_leaves_it_undecided():
    values = {skew: 0.7 + abs(skew) / 100 for skew in SKEWS}
    values[100] = None
    found = sweeps.skew_limit(values, 2.0, "above")
    assert found["late"] == "undecided, the run at +100 ps failed"
    assert found["early"] == "-130 ps"


def test_limit_met_at_zero_skew():
    values = {skew: 2.5 for skew in SKEWS}
    assert sweeps.skew_limit(values, 2.0, "above")["late"].startswith("already reached at 0 ps")


def test_sweep_without_zero_fails():
    with pytest.raises(sweeps.SweepError, match="zero skew"):
        sweeps.skew_limit({-50: 1.0, 50: 1.0}, 2.0, "above")


# CARRIER SLIDE

def slide_figures(peak):
    figures = {f"drain_peak_{band}mhz_v": 1.2 for band in sweeps.SLIDE_BANDS_MHZ}
    figures["drain_peak_steady_v"] = 1.25
    figures["drain_peak_325mhz_v"] = peak
    return {"figures": figures, "failure": None, "seconds": 60.0}


def test_slide_marks_a_band_over_the_rating():
    results = {("tt",): slide_figures(2.08), ("ss_hot",): slide_figures(1.79),
               ("ff_cold",): {"figures": None, "failure": "ngspice stopped", "seconds": 1.0}}
    text = sweeps.carrier_slide_doc(results, "commit x", 60.0, 2)
    row = next(line for line in text.splitlines() if line.startswith("| 320 to 330 |"))
    assert row == "| 320 to 330 | 2.080 (over) | 1.790 | failed |"
    assert "1 of 3 runs failed" in text


def test_slide_without_a_band_fails():
    broken = slide_figures(1.5)
    del broken["figures"]["drain_peak_255mhz_v"]
    with pytest.raises(sweeps.SweepError, match="drain_peak_255mhz_v"):
        sweeps.carrier_slide_doc({("tt",): broken}, "commit x", 60.0, 1)
