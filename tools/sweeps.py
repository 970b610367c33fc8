#!/usr/bin/env python3
"""Recorded transistor sweeps outside CI: each runs its grid through signoff and writes its table into doc/."""

import argparse
import datetime
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/reeftx_sweeps.toml"
OUT = "build/sweeps"
JOBS = 4

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
TONES = {0: "420 MHz", 1: "440 MHz"}
SKEWS_PS = list(range(-250, 251, 50))
OFFSETS_NS = [-1, 0, 1]
NOMINAL_TREF_PS = 150
SKEW_GRID = [("tt", offset) for offset in OFFSETS_NS] + [("ss_cold", offset) for offset in OFFSETS_NS]

SLIDE_CORNERS = ["tt", "ss_hot", "ff_cold"]
SLIDE_BANDS_MHZ = list(range(415, 250, -10))
DRAIN_LIMIT_V = 1.8

PERIOD_LIMIT_PCT = 2.0
PULSE_LIMIT_PCT = 40.0

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<point>(?: [\w.]+=\S+)*): (?P<rest>.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


class SweepError(Exception):
    """A run's output that cannot be read, or a table that lacks a point it needs."""


# RUN OUTPUT

def parse_summary(bench, text):
    """The figures of one signoff sim run, or the failure that it printed.

    Returns (figures, failure): a dict of floats and None, or None and the printed reason.
    """
    lines = [line for line in text.splitlines() if line.startswith(bench + " ")]
    if len(lines) != 1:
        raise SweepError(f"expected one summary line of bench {bench}, found {len(lines)}")
    match = SUMMARY.match(lines[0])
    if not match:
        raise SweepError(f"unreadable summary line: {lines[0]}")
    rest = match["rest"]
    words = rest.split(", ")
    found = [FIGURE.match(word) for word in words]
    if not all(found):
        return None, rest
    figures = {}
    for each in found:
        try:
            figures[each[1]] = float(each[2])
        except ValueError:
            return None, rest
    return figures, None


def run_point(bench, corner, parameters, label):
    """One signoff sim run; its log goes to OUT/bench/label.log and its folders to OUT/bench/label."""
    folder = ROOT / OUT / bench
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", f"{OUT}/{bench}/{label}"]
    for name, value in parameters.items():
        command += ["--at", f"{name}={value:g}"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / f"{label}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    try:
        figures, failure = parse_summary(bench, result.stdout)
    except SweepError as error:
        figures, failure = None, f"{error} (exit {result.returncode})"
    if figures is not None and result.returncode != 0:
        figures, failure = None, f"signoff sim exited {result.returncode}"
    if failure is not None:
        failure = failure.replace(str(ROOT) + "/", "")
    state = "pass" if figures is not None else "FAIL"
    print(f"{state}  {bench} {label} ({seconds:.0f} s){'  ' + failure if failure else ''}", flush=True)
    return {"figures": figures, "failure": failure, "seconds": seconds}


def run_all(points, jobs):
    """Run (key, bench, corner, parameters, label) points, jobs at a time, in the order listed."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_point, bench, corner, parameters, label)
                   for key, bench, corner, parameters, label in points}
    return {key: future.result() for key, future in futures.items()}


# SKEW LIMITS

def skew_limit(values, limit, worse):
    """Skew at which a figure reaches its limit on each side of zero, by linear interpolation.

    values maps skew (ps) to a figure, or to None for a failed run. worse is "above" for a figure
    whose limit is a maximum and "below" for a minimum. Returns {"late": text, "early": text},
    walking outwards from zero skew on each side.
    """
    if 0 not in values:
        raise SweepError("the sweep has no point at zero skew")
    beyond = (lambda value: value >= limit) if worse == "above" else (lambda value: value <= limit)
    found = {}
    for side, sign in (("late", 1), ("early", -1)):
        skews = sorted((skew for skew in values if skew * sign >= 0), key=abs)
        if len(skews) < 2:
            raise SweepError(f"the sweep has no {side} skew")
        found[side] = f"not reached inside {skews[-1]:+d} ps"
        for inner, outer in zip(skews, skews[1:]):
            if values[inner] is None or values[outer] is None:
                failed = inner if values[inner] is None else outer
                found[side] = f"undecided, the run at {failed:+d} ps failed"
                break
            if inner == 0 and beyond(values[inner]):
                found[side] = f"already reached at 0 ps ({values[inner]:.3g})"
                break
            if beyond(values[outer]):
                share = (limit - values[inner]) / (values[outer] - values[inner])
                found[side] = f"{inner + share * (outer - inner):+.0f} ps"
                break
    return found


# DOCUMENTS

def run_stamp():
    commit = subprocess.run(["git", "describe", "--always", "--dirty=, with uncommitted changes"],
                            cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise SweepError(f"git describe failed: {commit.stderr.strip()}")
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"commit {commit.stdout.strip()}, {today}"


def signed(value):
    return f"{value:+d}" if value else "0"


def number(figures, name, digits=3):
    if name not in figures:
        raise SweepError(f"the run printed no {name}")
    return f"{figures[name]:.{digits}f}"


def failures_section(results, describe):
    failed = [(key, result) for key, result in results.items() if result["figures"] is None]
    if not failed:
        return [f"All {len(results)} runs completed."]
    lines = [f"{len(failed)} of {len(results)} runs failed. Each is listed with what signoff printed:", ""]
    lines += [f"- {describe(key)}: {result['failure']}" for key, result in failed]
    return lines


def timing_line(results, wall_seconds, jobs):
    busy = sum(result["seconds"] for result in results.values())
    return (f"The {len(results)} runs took {wall_seconds / 60:.0f} minutes of wall time on {jobs} workers, "
            f"{busy / 60:.0f} minutes in all.")


def stopped_carrier_doc(results, stamp, wall_seconds, jobs):
    lines = [
        "# Carrier stopping high",
        "",
        f"Generated by `make stopped_carrier` (tools/sweeps.py), run of {stamp}. Do not edit by hand.",
        "",
        "The switch array needs its carrier. The selected carrier is stopped at code 15 in the middle of its",
        "high half, 100 ns after the start, once the PA has settled, and its pin is held at the high level.",
        "The AC-coupled buffer input then decays towards its bias point, and the buffered carrier stays",
        "high until it crosses the first stage's trip point, unless the predriver's pulse bound ends the",
        "gate pulse first and turns on the soft cap's damping switch. The deck (`sweeps/stopped_carrier.sp`,",
        "configuration `sweeps/reeftx_sweeps.toml`) runs 1 us past the stop and records the drain peak after",
        "it. In the second case `en` falls one reference period (50 ns) after the stop. The switch array,",
        "predriver, soft cap and decap are extracted with capacitance.",
        "",
        "The release is the first fall of a code-3 switch gate through half supply after the stop, and the",
        "peak time is that of the drain's maximum after the stop. The drain peak before the stop is",
        "that of normal operation. The nfet_01v8 rating is 1.8 V.",
        "",
    ]
    for en_drop, title in ((0, "en held high"), (1, "en falling 50 ns after the stop")):
        lines += [f"## {title.capitalize()}", "",
                  "| Corner | Tone | Drain peak before (V) | Drain peak after the stop (V) | Release after the stop (ns) | Peak after the stop (ns) | Gates in the last 100 ns (V) |",
                  "|---|---|---|---|---|---|---|"]
        for corner in CORNERS:
            for tone in TONES:
                result = results.get((corner, tone, en_drop))
                if result is None:
                    continue
                if result["figures"] is None:
                    lines.append(f"| {corner} | {TONES[tone]} | failed | failed | failed | failed | failed |")
                    continue
                figures = result["figures"]
                lines.append(f"| {corner} | {TONES[tone]} | {number(figures, 'drain_peak_before_v')} | "
                             f"{number(figures, 'drain_peak_stopped_v')} | {number(figures, 'release_ns', 1)} | "
                             f"{number(figures, 'peak_after_stop_ns', 1)} | {number(figures, 'gate_end_v')} |")
        lines.append("")
    dropped = [result["figures"] for key, result in results.items() if key[2] == 1 and result["figures"]]
    if dropped and all(figures["release_ns"] < 50 for figures in dropped):
        lines += ["In every run the switch released before `en` fell, so the second case repeats the first.", ""]
    lines += ["## Runs", ""]
    lines += failures_section(results, lambda key: f"{key[0]}, {TONES[key[1]]}, en_drop = {key[2]}")
    lines += ["", timing_line(results, wall_seconds, jobs), ""]
    return "\n".join(lines)


def skew_sweep_doc(results, stamp, wall_seconds, jobs):
    lines = [
        "# Carrier skew and reference offset",
        "",
        f"Generated by `make skew_sweep` (tools/sweeps.py), run of {stamp}. Do not edit by hand.",
        "",
        "Both carriers rise together on the reference edge, and the select changes inside the window in",
        "which both buffered carriers are high. The `edge` deck runs with its own measurement (data",
        "0 to 1 at 100 ns and back at 150 ns, code 15) through `sweeps/reeftx_sweeps.toml`, with the",
        "switch array, predriver and soft cap extracted with capacitance. The 440 MHz carrier's skew",
        "(`skew`, 30 ps in the benches) is swept from -250 to +250 ps in 50 ps steps, and the carriers'",
        f"offset against the reference edge (`tref`, {NOMINAL_TREF_PS} ps in the benches) is moved by -1, 0 and",
        "+1 ns. A positive skew makes the 440 MHz carrier late, and a positive offset makes both carriers",
        "late. The grid runs at tt and ss_cold only, and ss_hot and ff_cold were not swept.",
        "",
        "Each figure is the worse of the two data edges: `pulse_min_pct` is the shortest switch-gate pulse",
        "in % of the new period, and `period_error_pct` the third antenna period's error against the new",
        f"tone. The limits are {PERIOD_LIMIT_PCT:g} % period error and a {PULSE_LIMIT_PCT:g} % gate pulse, as in the",
        "specification's rows. Each skew limit is interpolated linearly between the two grid points that",
        "straddle it, walking outwards from zero skew on each side.",
        "",
        "## Skew limits",
        "",
        f"| Corner | Offset (ns) | {PERIOD_LIMIT_PCT:g} % period error, late | {PERIOD_LIMIT_PCT:g} % period error, early | "
        f"{PULSE_LIMIT_PCT:g} % pulse, late | {PULSE_LIMIT_PCT:g} % pulse, early |",
        "|---|---|---|---|---|---|",
    ]
    for corner, offset in SKEW_GRID:
        row = {skew: results.get((corner, offset, skew)) for skew in SKEWS_PS}
        if not any(row.values()):
            continue
        figure = {name: {skew: result["figures"][name] if result and result["figures"] else None
                         for skew, result in row.items()}
                  for name in ("period_error_pct", "pulse_min_pct")}
        period = skew_limit(figure["period_error_pct"], PERIOD_LIMIT_PCT, "above")
        pulse = skew_limit(figure["pulse_min_pct"], PULSE_LIMIT_PCT, "below")
        lines.append(f"| {corner} | {signed(offset)} | {period['late']} | {period['early']} | {pulse['late']} | {pulse['early']} |")
    lines.append("")
    for corner, offset in SKEW_GRID:
        row = {skew: results.get((corner, offset, skew)) for skew in SKEWS_PS}
        if not any(row.values()):
            continue
        lines += [f"## {corner}, offset {signed(offset)} ns", "",
                  "| Skew (ps) | Gate pulse (%) | Period error (%) | Select margin (ns) |", "|---|---|---|---|"]
        for skew, result in row.items():
            if result["figures"] is None:
                lines.append(f"| {signed(skew)} | failed | failed | failed |")
                continue
            figures = result["figures"]
            lines.append(f"| {signed(skew)} | {number(figures, 'pulse_min_pct', 2)} | "
                         f"{number(figures, 'period_error_pct', 2)} | {number(figures, 'select_margin_ns', 3)} |")
        lines.append("")
    lines += ["## Runs", ""]
    lines += failures_section(results, lambda key: f"{key[0]}, offset {signed(key[1])} ns, skew {signed(key[2])} ps")
    lines += ["", timing_line(results, wall_seconds, jobs), ""]
    return "\n".join(lines)


def carrier_slide_doc(results, stamp, wall_seconds, jobs):
    lines = [
        "# Carrier sliding down",
        "",
        f"Generated by `make carrier_slide` (tools/sweeps.py), run of {stamp}. Do not edit by hand.",
        "",
        "A synthesizer that loses lock sweeps its carrier down. The deck (`sweeps/carrier_slide.sp`,",
        "configuration `sweeps/reeftx_sweeps.toml`) runs the 420 MHz carrier steady for 100 ns at code 15",
        "with `en` high, then slides it linearly to 250 MHz over 2 us, and prints the drain peak in each",
        "10 MHz band of the slide. The fixture's chirp source replaces the carrier's pulse source behind",
        "the same 1 kohm. The carriers leave their common edge with the reference, so the data is held",
        "on the 420 MHz tone. The switch array, predriver, soft cap and decap are extracted with",
        f"capacitance. The nfet_01v8 rating is {DRAIN_LIMIT_V:g} V; a band over it is marked.",
        "",
        "| Band (MHz) | " + " | ".join(SLIDE_CORNERS) + " |",
        "|---|" + "---|" * len(SLIDE_CORNERS),
    ]
    def cell(corner, name):
        result = results.get((corner,))
        if result is None:
            return "not run"
        if result["figures"] is None:
            return "failed"
        value = float(number(result["figures"], name))
        return f"{value:.3f}" + (" (over)" if value > DRAIN_LIMIT_V else "")
    lines.append("| steady, 420 | " + " | ".join(cell(corner, "drain_peak_steady_v") for corner in SLIDE_CORNERS) + " |")
    for band in SLIDE_BANDS_MHZ:
        lines.append(f"| {band - 5} to {band + 5} | "
                     + " | ".join(cell(corner, f"drain_peak_{band}mhz_v") for corner in SLIDE_CORNERS) + " |")
    lines += ["", "## Runs", ""]
    lines += failures_section(results, lambda key: key[0])
    lines += ["", timing_line(results, wall_seconds, jobs), ""]
    return "\n".join(lines)


# SWEEPS

def stopped_carrier_points():
    return [((corner, tone, en_drop), "stopped_carrier", corner, {"tone": tone, "en_drop": en_drop},
             f"{corner}_tone{tone}_en_drop{en_drop}")
            for corner in CORNERS for tone in TONES for en_drop in (0, 1)]


def skew_sweep_points():
    return [((corner, offset, skew), "edge", corner,
             {"skew": skew * 1e-12, "tref": (NOMINAL_TREF_PS + offset * 1000) * 1e-12},
             f"{corner}_offset{offset:+d}ns_skew{skew:+d}ps")
            for corner, offset in SKEW_GRID for skew in SKEWS_PS]


def carrier_slide_points(corners=None):
    return [((corner,), "carrier_slide", corner, {}, corner) for corner in corners or SLIDE_CORNERS]


SWEEPS = {
    "carrier_slide": (carrier_slide_points, carrier_slide_doc, "doc/carrier_slide.md"),
    "stopped_carrier": (stopped_carrier_points, stopped_carrier_doc, "doc/stopped_carrier.md"),
    "skew_sweep": (skew_sweep_points, skew_sweep_doc, "doc/skew_sweep.md"),
}


def main(argv):
    parser = argparse.ArgumentParser(description="run a recorded sweep and write its document")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--table-only", action="store_true", help="rewrite the document from the last run's results")
    parser.add_argument("--corners", help="carrier_slide only: a comma-separated subset of its corners")
    args = parser.parse_args(argv)
    points, document, target = SWEEPS[args.sweep]
    saved = ROOT / OUT / f"{args.sweep}.json"

    # The results are saved before the document is written, so a table can be redone without the runs.
    if args.table_only:
        if not saved.is_file():
            print(f"error: {saved.relative_to(ROOT)} is missing, run the sweep first", file=sys.stderr)
            return 1
        record = json.loads(saved.read_text())
        results = {tuple(entry["key"]): entry["result"] for entry in record["runs"]}
        stamp, wall_seconds, jobs = record["stamp"], record["wall_seconds"], record["jobs"]
    else:
        stamp, jobs = run_stamp(), args.jobs
        start = time.monotonic()
        if args.corners:
            chosen = args.corners.split(",")
            if args.sweep != "carrier_slide" or not set(chosen) <= set(SLIDE_CORNERS):
                print(f"error: --corners takes a subset of {SLIDE_CORNERS}, for carrier_slide only", file=sys.stderr)
                return 1
            results = run_all(points(chosen), jobs)
        else:
            results = run_all(points(), jobs)
        wall_seconds = time.monotonic() - start
        saved.parent.mkdir(parents=True, exist_ok=True)
        saved.write_text(json.dumps({"stamp": stamp, "wall_seconds": wall_seconds, "jobs": jobs,
                                     "runs": [{"key": key, "result": result} for key, result in results.items()]}))

    try:
        text = document(results, stamp, wall_seconds, jobs)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (ROOT / target).write_text(text)
    print(f"wrote {target}")

    failed = sum(1 for result in results.values() if result["figures"] is None)
    if failed:
        print(f"{args.sweep}: {failed} of {len(results)} runs failed, listed in {target}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
