"""Model bench: the model's parameters from the block benches, the model in Icarus, and the
code-15 transistor deck at the same corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import pa
from .wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STEADY_SETTLE = 50e-9
STEADY_CYCLES = 10

# block deck and the figures that the model takes from it
BLOCKS = {
    "switch_block": ["ron_bit0_ohm", "ron_bit1_ohm", "ron_bit2_ohm", "ron_bit3_ohm", "drain_cap_ff"],
    "cap_block": ["cap_ff"],
    "driver_block": ["gate_duty_min_pct", "gate_duty_max_pct", "energy_fj_per_cycle", "energy_idle_fj_per_cycle"],
    "select_block": ["carrier_path_uw", "ref_clk_delay_ps"],
}

MODEL_FIGURES = ["model_total_power_mw"] + [
    f"model_{name}_tone{tone}" for tone in (0, 1)
    for name in ("pout_dbm", "efficiency_pct", "rail_uw", "switch_loss_uw", "tank_loss_uw", "match_loss_uw", "choke_loss_uw")]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")


def printed_values(text, names):
    """The last value printed as 'name = number' for each of names, from a log's text."""
    found = {}
    for line in text.split("\n"):
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if bad := [name for name, value in values.items() if not math.isfinite(value)]:
        raise MeasureError(f"{', '.join(bad)} is not finite")
    return values


def parameters(figures, vdd):
    """The model's parameter file, from the block figures at one corner."""
    duty = (figures["gate_duty_min_pct"] + figures["gate_duty_max_pct"]) / 200
    if not 0.3 < duty < 0.7:
        raise MeasureError(f"a gate duty of {duty * 100:.1f} % is no class-E drive")
    for name in ("ron_bit0_ohm", "ron_bit1_ohm", "ron_bit2_ohm", "ron_bit3_ohm", "drain_cap_ff", "cap_ff"):
        if figures[name] <= 0:
            raise MeasureError(f"{name} is {figures[name]:g}, not positive")
    lines = [
        f"localparam real R_BIT0 = {figures['ron_bit0_ohm']:.6g};  // ohm",
        f"localparam real R_BIT1 = {figures['ron_bit1_ohm']:.6g};",
        f"localparam real R_BIT2 = {figures['ron_bit2_ohm']:.6g};",
        f"localparam real R_BIT3 = {figures['ron_bit3_ohm']:.6g};",
        f"localparam real C_SWITCH = {figures['drain_cap_ff'] * 1e-15:.6g};  // F",
        f"localparam real C_SOFT = {figures['cap_ff'] * 1e-15:.6g};",
        f"localparam real GATE_DUTY = {duty:.6g};",
        f"localparam real P_CARRIER_PATH = {figures['carrier_path_uw'] * 1e-6:.6g};  // W, both buffers and the select",
        f"localparam real E_DRIVER_CODE15 = {figures['energy_fj_per_cycle'] * 1e-15:.6g};  // J a carrier cycle",
        f"localparam real E_DRIVER_IDLE = {figures['energy_idle_fj_per_cycle'] * 1e-15:.6g};",
        f"localparam real REF_CLK_DELAY = {figures['ref_clk_delay_ps'] * 1e-12:.6g};  // s",
        f"localparam real VDD = {vdd:.6g};",
    ]
    return "\n".join(lines) + "\n"


def pout_error_db(model, transistors):
    """The larger output-power difference of the two tones, model against transistors, in dB."""
    return max(abs(model[f"model_pout_dbm_tone{tone}"] - transistors[tone]["pout_dbm"]) for tone in (0, 1))


def deck(source, header, netlist, standard_cells, params):
    """A block or steady deck with the corner's models, the cells and the corner's parameters."""
    lines = Path(source).read_text().split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    body = [re.sub(r"(?i)^\.include\s+(?!/)(\S+)", lambda match: f".include {Path(source).parent / match[1]}", line) for line in body]
    tail = [".param " + " ".join(f"{name}={value}" for name, value in params.items())]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {standard_cells}", *body, *tail, ".end", ""])


def simulate(folder, name, text):
    """Run one deck with ngspice in its own folder, and return the log's text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", log):
        raise MeasureError(f"the {name} deck failed, see {folder / 'run.log'}")
    return log


def run_model(folder, vpa):
    """Compile and run the model's steady-tone bench, and return its printed figures."""
    build = [
        "iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "model"), "-o", str(folder / "model.vvp"),
        str(ROOT / "model/reeftx_model.sv"), str(ROOT / "model/reeftx_model_tb.sv"),
    ]
    # Icarus looks for an included file in the folder it runs in before the -I folders, so it runs
    # in the corner's own folder, which holds that corner's parameters.
    done = subprocess.run(build, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+vpa={vpa}"], capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the model bench failed, see {folder / 'model.log'}")
    return printed_values(done.stdout, [name.lower() for name in MODEL_FIGURES])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vpa = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VPA"])
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    except (KeyError, ValueError) as error:
        print(f"error: the model bench needs SIGNOFF_DIR, _HEADER, _NETLIST, _VDD and _VPA ({error})", file=sys.stderr)
        return 1
    standard_cells = kit / STANDARD_CELLS
    if not standard_cells.is_file():
        print(f"error: no standard-cell netlist at {standard_cells}", file=sys.stderr)
        return 1
    corner = {"vdd": vdd, "vpa": vpa}

    try:
        # PARAMETERS
        figures = {}
        for block, names in BLOCKS.items():
            text = deck(ROOT / "benches" / f"{block}.sp", header, netlist, standard_cells, corner)
            figures |= printed_values(simulate(folder / block, block, text), names)
        (folder / "reeftx_params.svh").write_text(
            f"// Generated by measure/model.py from the block benches at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}.\n"
            + parameters(figures, vdd))

        # MODEL
        model = run_model(folder, vpa)

        # TRANSISTORS
        transistors = []
        for tone in (0, 1):
            place = folder / f"steady_tone{tone}"
            simulate(place, "steady", deck(ROOT / "model/steady.sp", header, netlist, standard_cells, corner | {"tone": tone}))
            transistors.append(pa.figures(place / "steady.dat", settle=STEADY_SETTLE, cycles=STEADY_CYCLES))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in MODEL_FIGURES:
        print(f"{name} = {model[name.lower()]:.6g}")
    for tone in (0, 1):
        print(f"transistor_pout_dbm_tone{tone} = {transistors[tone]['pout_dbm']:.6g}")
        print(f"transistor_efficiency_pct_tone{tone} = {transistors[tone]['efficiency_pct']:.6g}")
    print(f"pout_error_db = {pout_error_db(model, transistors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
