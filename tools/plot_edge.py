"""Plot the gate, drain and antenna around each data edge of an edge-bench record."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.edge import data_edges  # noqa: E402
from measure.wave import MeasureError, read  # noqa: E402

SPAN = (-3e-9, 12e-9)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="edge.dat from an edge-bench run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    try:
        wave = read(arguments.record, ["v(ant)", "v(drain)", "v(ref_source)", "v(data_source)", "v(vdd_source)", "g3", "sel"])
        supply = max(wave["v(vdd_source)"])
        changes = data_edges(wave["time"], wave["v(ref_source)"], wave["v(data_source)"], supply)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not changes:
        print("error: no data edge in the record", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(3, len(changes), figsize=(5 * len(changes), 6.5), sharex="col", squeeze=False)
    for column, (edge, tone) in enumerate(changes):
        inside = [index for index, moment in enumerate(wave["time"]) if SPAN[0] <= moment - edge <= SPAN[1]]
        time = [(wave["time"][index] - edge) * 1e9 for index in inside]
        for row, (names, label) in enumerate([(("g3", "sel"), "V"), (("v(drain)",), "drain (V)"), (("v(ant)",), "antenna (V)")]):
            for name in names:
                axes[row][column].plot(time, [wave[name][index] for index in inside], linewidth=0.8, label=name)
            axes[row][column].set_ylabel(label)
            axes[row][column].grid(True, linewidth=0.3)
        axes[0][column].legend(loc="upper right", fontsize=7)
        axes[0][column].set_title(f"to {'440' if tone else '420'} MHz at {edge * 1e9:.2f} ns")
        axes[2][column].set_xlabel("time after the reference edge (ns)")
    if arguments.title:
        figure.suptitle(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
