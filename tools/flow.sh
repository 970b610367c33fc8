#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work=$PWD/build/flow
results=$work/results/sky130hd/power_ramp/base

fail() {
  echo "error: $*" >&2
  exit 1
}

orfs() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp
rm -rf "$work"
mkdir -p "$work"

# CORNERS
# The flow's own corner settings, so that the final timing reads the same Liberty.
setting() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}
corners=$(setting CORNERS)
[[ $corners == "slow fast" ]] || fail "flow/config.mk sets CORNERS to '$corners', expected 'slow fast'"
declare -A liberty_of
for corner in $corners; do
  liberty_of[$corner]=$(setting "${corner^^}_LIB_FILES")
  [[ -f ${liberty_of[$corner]} ]] || fail "no Liberty file '${liberty_of[$corner]}' for the $corner corner"
done

# FLOW
if ! orfs > "$work/make.log" 2>&1; then
  tail -20 "$work/make.log" >&2
  fail "the flow failed, see $work/make.log"
fi
for file in 6_final.odb 6_final.spef; do
  [[ -f $results/$file ]] || fail "the flow wrote no $results/$file"
done

# FINAL TIMING
# One session a corner, each with its own Liberty.
logs=()
for corner in $corners; do
  if ! FLOW_RESULTS=$results FLOW_SDC=$PWD/flow/power_ramp.sdc FLOW_CORNER=$corner FLOW_LIBERTY=${liberty_of[$corner]} \
      openroad -no_splash -no_init -threads 1 -exit tools/flow_sta.tcl > "$work/timing_$corner.log" 2>&1; then
    tail -20 "$work/timing_$corner.log" >&2
    fail "timing at the $corner corner failed, see $work/timing_$corner.log"
  fi
  logs+=("$corner=$work/timing_$corner.log")
done

python3 tools/flow_figures.py "$work/logs/sky130hd/power_ramp/base/5_2_route.json" "${logs[@]}"
