#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-$PWD/build/rtl}
params=model/typical

fail() {
  echo "error: $*" >&2
  exit 1
}

[[ -f $params/reeftx_params.svh ]] || fail "no $params/reeftx_params.svh for the model"
mkdir -p "$work"

# BUILD
iverilog -g2012 -o "$work/power_ramp_reset_tb.vvp" rtl/power_ramp.sv benches/power_ramp_reset_tb.sv
iverilog -g2012 -I "$params" -o "$work/power_ramp_tb.vvp" \
  model/reeftx_model.sv rtl/power_ramp.sv benches/power_ramp_tb.sv

# RUN
# The main bench goes last, so that its failure count is the last figure printed.
vvp -n "$work/power_ramp_reset_tb.vvp" | tee "$work/power_ramp_reset_tb.log"
grep -q '^reset_unknowns = [0-9]' "$work/power_ramp_reset_tb.log" || fail "the reset test printed no count"
vvp -n "$work/power_ramp_tb.vvp" | tee "$work/power_ramp_tb.log"
grep -q '^failures = [0-9]' "$work/power_ramp_tb.log" || fail "the sequencer bench printed no failure count"
