#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

CONFIG=crossings/reeftx_crossings.toml
OUT=build/crossings
JOBS=2
# longest first
BENCHES="select_block driver_block buffer_block buffer_idle switch_block cap_block"
CORNERS="slow_cold fast_hot ff_rc_high ss_rc_low"

# One run, its output and CPU time in OUT/BENCH_CORNER.log, its folders in OUT/BENCH_CORNER.
run() {
    local name=$1_$2 status=0 TIMEFORMAT="cpu %U s user, %S s system"
    { time signoff sim "$CONFIG" "$1" --corner "$2" --out "$OUT/$name" > "$OUT/$name.log" 2>&1 || status=$?; } 2>> "$OUT/$name.log"
    if (( status == 0 )); then
        echo "pass  $name"
    else
        echo "FAIL  $name, see $OUT/$name.log"
    fi
    return $status
}

rm -rf "$OUT"
mkdir -p "$OUT"

# RUNS
# A failed run is counted and the rest still run.
failed=0
running=0
for bench in $BENCHES; do
    for corner in $CORNERS; do
        if (( running == JOBS )); then
            wait -n || failed=$((failed + 1))
            running=$((running - 1))
        fi
        run "$bench" "$corner" &
        running=$((running + 1))
    done
done
while (( running > 0 )); do
    wait -n || failed=$((failed + 1))
    running=$((running - 1))
done

# SUMMARY
for bench in $BENCHES; do
    for corner in $CORNERS; do
        echo "$(head -n 1 "$OUT/${bench}_$corner.log") ($(tail -n 1 "$OUT/${bench}_$corner.log"))"
    done
done > "$OUT/summary.txt"
cat "$OUT/summary.txt"

if (( failed > 0 )); then
    echo "crossings: $failed runs failed" >&2
    exit 1
fi
