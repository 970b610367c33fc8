import math
import shutil
import subprocess

import pytest

from measure import model
from measure.wave import MeasureError

BLOCK_FIGURES = {
    "ron_bit0_ohm": 400.0, "ron_bit1_ohm": 200.0, "ron_bit2_ohm": 100.0, "ron_bit3_ohm": 50.0,
    "drain_cap_ff": 60.0, "cap_ff": 80.0, "gate_duty_min_pct": 48.0, "gate_duty_max_pct": 52.0,
    "energy_fj_per_cycle": 1000.0, "energy_idle_fj_per_cycle": 500.0,
    "carrier_path_uw": 150.0, "ref_clk_delay_ps": 170.0,
}


# PRINTED VALUES

def test_printed_values_takes_the_last_of_each():
    text = "ron_bit0_ohm = 3.6e+02\nnoise\nron_bit0_ohm = 3.66375e+02\ncap_ff = 78.5\n"
    assert model.printed_values(text, ["ron_bit0_ohm", "cap_ff"]) == {"ron_bit0_ohm": 366.375, "cap_ff": 78.5}


def test_missing_value_fails():
    with pytest.raises(MeasureError, match="cap_ff"):
        model.printed_values("ron_bit0_ohm = 366\n", ["ron_bit0_ohm", "cap_ff"])


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="cap_ff"):
        model.printed_values("cap_ff = 7x8\n", ["cap_ff"])


# PARAMETERS

def test_parameters_known_answer():
    text = model.parameters(BLOCK_FIGURES, 1.8)
    assert "R_BIT3 = 50;" in text
    assert "C_SWITCH = 6e-14;" in text
    assert "GATE_DUTY = 0.5;" in text
    assert "E_DRIVER_IDLE = 5e-13;" in text
    assert "REF_CLK_DELAY = 1.7e-10;" in text


def test_parameters_refuse_a_negative_resistance():
    with pytest.raises(MeasureError, match="ron_bit2_ohm"):
        model.parameters(BLOCK_FIGURES | {"ron_bit2_ohm": -100.0}, 1.8)


def test_parameters_refuse_a_duty_far_from_half():
    with pytest.raises(MeasureError, match="duty"):
        model.parameters(BLOCK_FIGURES | {"gate_duty_min_pct": 10.0, "gate_duty_max_pct": 12.0}, 1.8)


# AGREEMENT

@pytest.mark.parametrize("worse", [0, 1])
def test_pout_error_takes_the_worse_tone_either_way(worse):
    transistors = [{"pout_dbm": -8.0}, {"pout_dbm": -9.0}]
    offsets = [0.2, -0.2]
    offsets[worse] = -0.7 if worse else 0.7
    result = {f"model_pout_dbm_tone{tone}": transistors[tone]["pout_dbm"] + offsets[tone] for tone in (0, 1)}
    assert model.pout_error_db(result, transistors) == pytest.approx(0.7)


# THE MODEL IN ICARUS

def run_model(folder, figures):
    assert shutil.which("iverilog"), "iverilog is not installed"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reeftx_params.svh").write_text(model.parameters(figures, 1.8))
    return model.run_model(folder, 0.35)


def test_model_without_a_switch_draws_only_the_carrier_path(tmp_path):
    # every bit open: no antenna power, and the core draws the carrier path and the idle driver
    figures = BLOCK_FIGURES | {f"ron_bit{bit}_ohm": 1e12 for bit in range(4)} | {"energy_fj_per_cycle": 500.0}
    values = run_model(tmp_path, figures)
    expected = 0.150 + 430e6 * 500e-15 * 1e3
    assert values["model_total_power_mw"] == pytest.approx(expected, rel=0.03)
    assert values["model_pout_dbm_tone0"] < -60


def test_lower_switch_resistance_gives_more_power(tmp_path):
    strong = run_model(tmp_path / "strong", BLOCK_FIGURES)
    weak = run_model(tmp_path / "weak", BLOCK_FIGURES | {f"ron_bit{bit}_ohm": 4 * BLOCK_FIGURES[f"ron_bit{bit}_ohm"] for bit in range(4)})
    for tone in (0, 1):
        assert strong[f"model_pout_dbm_tone{tone}"] > weak[f"model_pout_dbm_tone{tone}"] + 0.5
        assert strong[f"model_efficiency_pct_tone{tone}"] > weak[f"model_efficiency_pct_tone{tone}"] + 5


def test_model_without_parameters_fails(tmp_path):
    with pytest.raises(MeasureError, match="iverilog"):
        model.run_model(tmp_path, 0.35)
