"""Plot the model's output power and drain efficiency against code on both tones."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^tone (\d) code (\d+) pout_dbm (\S+) efficiency_pct (\S+)$")


def sweep(parameters):
    """Run the model's code sweep with the parameter folder given, and return its rows."""
    with tempfile.TemporaryDirectory() as folder:
        program = Path(folder) / "sweep.vvp"
        sources = [str(ROOT / "model/reeftx_model.sv"), str(ROOT / "model/code_sweep_tb.sv")]
        # Icarus looks for an included file in the folder it runs in before the -I folders, so it
        # runs in the empty temporary folder.
        includes = ["-I", str(Path(parameters).resolve()), "-I", str(ROOT / "model")]
        subprocess.run(["iverilog", "-g2012", *includes, "-o", str(program), *sources], cwd=folder, check=True)
        text = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    rows = [(int(m[1]), int(m[2]), float(m[3]), float(m[4])) for m in map(LINE.match, text.split("\n")) if m]
    if len(rows) != 30:
        sys.exit(f"error: the code sweep printed {len(rows)} rows, 30 expected")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="folder with reeftx_params.svh")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    rows = sweep(arguments.parameters)

    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 3.2))
    for tone, label in ((0, "420 MHz"), (1, "440 MHz")):
        codes = [row[1] for row in rows if row[0] == tone]
        power.plot(codes, [row[2] for row in rows if row[0] == tone], marker="o", markersize=3, label=label)
        efficiency.plot(codes, [row[3] for row in rows if row[0] == tone], marker="o", markersize=3, label=label)
    power.set_xlabel("code")
    power.set_ylabel("antenna power (dBm)")
    efficiency.set_xlabel("code")
    efficiency.set_ylabel("drain efficiency (%)")
    for axes in (power, efficiency):
        axes.grid(True, alpha=0.3)
        axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
