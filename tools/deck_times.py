"""Seconds of each bench's runs per simulated ns, from the run folders that signoff leaves."""

import re
import statistics
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
TRAN = re.compile(r"^\s*tran\s+\S+\s+([0-9.eE+-]+)([fpnum]?)\b", re.IGNORECASE | re.MULTILINE)


def simulated_ns(deck):
    """Stop times of every tran line in a deck, added up, in ns."""
    return sum(float(number) * SCALE[unit.lower()] for number, unit in TRAN.findall(deck)) * 1e9


def runs(folder):
    """(bench, seconds, simulated ns) for each run folder of a deck bench below folder, which
    signoff names BENCH/RUN. The command benches (model, sequencer, flow) have none, and the
    decks that the model bench runs inside its own folder are left out."""
    found = []
    for deck in sorted(Path(folder).glob("*/*/run.sp")):
        start, end = deck.parent / "run.log.cmd", deck.parent / "run.log"
        if not start.is_file() or not end.is_file():
            raise SystemExit(f"error: {deck.parent} has no run.log.cmd or run.log")
        seconds = end.stat().st_mtime - start.stat().st_mtime
        found.append((deck.parent.parent.name, seconds, simulated_ns(deck.read_text())))
    if not found:
        raise SystemExit(f"error: no run folders below {folder}")
    return found


def table(found):
    lines = ["| Bench | Runs | Simulated ns a run | Seconds a run | Seconds per ns |", "|---|---|---|---|---|"]
    for bench in sorted({bench for bench, _, _ in found}):
        mine = [(seconds, ns) for name, seconds, ns in found if name == bench]
        seconds = statistics.median(each for each, _ in mine)
        ns = statistics.median(each for _, each in mine)
        rate = f"{seconds / ns:.2f}" if ns > 0 else "no transient"
        lines.append(f"| {bench} | {len(mine)} | {ns:.0f} | {seconds:.0f} | {rate} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: deck_times.py build/signoff/CONFIG/spec")
    print(table(runs(sys.argv[1])))
