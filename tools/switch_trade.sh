#!/usr/bin/env bash
# Usage: tools/switch_trade.sh UNIT_W C1_SIDE [BENCH:CORNER ...]
# Runs benches on copies of the schematic netlists with every switch unit at UNIT_W um and the soft
# cap's C1 at C1_SIDE um square (default pa:ss_hot codes:tt fsk:tt). Outputs in build/trade/.
set -euo pipefail
cd "$(dirname "$0")/.."
(( $# >= 2 )) || { echo "usage: $0 UNIT_W C1_SIDE [BENCH:CORNER ...]" >&2; exit 2; }
width=$1 side=$2
shift 2
runs=${*:-pa:ss_hot codes:tt fsk:tt}
folder=build/trade/W${width}_C${side}
mkdir -p "$folder"

# NETLIST COPIES
make -s netlists
cp build/netlist/{carrier_buffer,tone_select,predriver}.spice "$folder/"
sed -E "s/^(XM[0-9]+ drain .* L=0\.15) W=[0-9.]+ /\1 W=$width /" build/netlist/switch_array.spice > "$folder/switch_array.spice"
sed -E "s/^(XC1 drain vss sky130_fd_pr__cap_mim_m3_1) W=[0-9.]+ L=[0-9.]+/\1 W=$side L=$side/" build/netlist/soft_cap.spice > "$folder/soft_cap.spice"
[ "$(grep -c " W=$width " "$folder/switch_array.spice")" = 15 ] || { echo "error: not every switch unit was resized" >&2; exit 1; }
grep -q "^XC1 .* W=$side L=$side" "$folder/soft_cap.spice" || { echo "error: C1 was not resized" >&2; exit 1; }

# CONFIGURATION
# The drawn cells are taken as schematics here, so that only the two sizes move.
python3 - "$folder" <<'PYTHON'
import re, sys
folder = sys.argv[1]
text = open("signoff/reeftx.toml").read()
text = re.sub(r'\n\[\[cell\]\]\nname = "[a-z_]+"\nlayout = "[^"]+"\nparasitics = "c"\n', "\n", text)
text = text.replace('schematic = "build/netlist/{cell}.spice"', f'schematic = "{folder}/{{cell}}.spice"')
open(f"{folder}/trade.toml", "w").write(text)
PYTHON

# RUNS
status=0
for run in $runs; do
    bench=${run%%:*} corner=${run##*:}
    signoff sim "$folder/trade.toml" "$bench" --corner "$corner" --samples 0 --out "$folder/$bench.$corner" \
        | tee "$folder/$bench.$corner.log" | grep -v '^row ' || status=1
done
exit $status
