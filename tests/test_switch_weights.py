import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "switch_block.sp"
GATES = ["g0_0", "g1_0", "g1_1", "g2_0", "g2_1", "g2_2", "g2_3", *(f"g3_{index}" for index in range(8))]
UNIT_OHM = 360.0


def stand_in(unit_ohms):
    """A switch array of ideal units, each conducting 1/R while its gate is at 1.8 V."""
    lines = [".subckt switch_array drain vss " + " ".join(GATES)]
    for gate, ohms in zip(GATES, unit_ohms):
        lines.append(f"B{gate} drain vss I = v(drain, vss) * v({gate}, vss) / (1.8 * {ohms})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def units(bit1=1.0, bit2=1.0, bit3=1.0):
    """Unit resistances, each bit's units made stronger by its factor."""
    factor = {"g0": 1.0, "g1": bit1, "g2": bit2, "g3": bit3}
    return [UNIT_OHM / factor[gate[:2]] for gate in GATES]


def run_bench(tmp_path, array):
    path = tmp_path / "switch_block.sp"
    path.write_text(BENCH.read_text().replace(".control", array + ".control", 1))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    return figures, output


def test_binary_array_has_no_weight_error(tmp_path):
    figures, _ = run_bench(tmp_path, stand_in(units()))
    assert figures["weight_bit1"] == pytest.approx(2, rel=1e-6)
    assert figures["weight_bit2"] == pytest.approx(4, rel=1e-6)
    assert figures["weight_bit3"] == pytest.approx(8, rel=1e-6)
    assert figures["weight_error_pct"] == pytest.approx(0, abs=1e-6)


def test_half_width_bit2_gives_fifty_percent(tmp_path):
    figures, _ = run_bench(tmp_path, stand_in(units(bit2=0.5)))
    assert figures["weight_bit2"] == pytest.approx(2, rel=1e-6)
    assert figures["weight_error_pct"] == pytest.approx(50, rel=1e-6)


@pytest.mark.parametrize("bit1, bit3", [(1.1, 0.95), (0.95, 1.1), (0.9, 1.05), (1.05, 0.9)])
def test_worst_bit_wins_in_either_order_and_sign(tmp_path, bit1, bit3):
    figures, _ = run_bench(tmp_path, stand_in(units(bit1=bit1, bit3=bit3)))
    assert figures["weight_error_pct"] == pytest.approx(10, rel=1e-6)


def test_open_bit_gives_a_hundred_percent(tmp_path):
    figures, _ = run_bench(tmp_path, stand_in(units(bit1=1e-30)))
    assert figures["weight_error_pct"] == pytest.approx(100, rel=1e-6)


def test_bit_with_no_current_prints_no_figure(tmp_path):
    array = stand_in(units()).replace("v(g1_0, vss) / (1.8 * 360.0)", "0").replace("v(g1_1, vss) / (1.8 * 360.0)", "0")
    assert array.count("I = v(drain, vss) * 0") == 2
    figures, output = run_bench(tmp_path, array)
    assert "Error" in output
    assert "weight_error_pct" not in figures
