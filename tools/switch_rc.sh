#!/usr/bin/env bash
# Runs the pa bench at ss_hot with the switch array extracted with wire resistance, to set
# against the capacitance-only extraction that sign-off uses. Outputs in build/switch_rc/.
set -euo pipefail
cd "$(dirname "$0")/.."
folder=build/switch_rc
mkdir -p "$folder"
python3 - "$folder" <<'PYTHON'
import sys
text = open("signoff/reeftx.toml").read()
drawn = 'name = "switch_array"\nlayout = "build/layout/switch_array.gds"\nparasitics = "c"'
if drawn not in text:
    sys.exit("error: signoff/reeftx.toml does not take the switch array extracted with parasitics = \"c\"")
open(f"{sys.argv[1]}/switch_rc.toml", "w").write(text.replace(drawn, drawn.replace('"c"', '"rc"')))
PYTHON
signoff sim "$folder/switch_rc.toml" pa --corner ss_hot --out "$folder/rc" | tee "$folder/rc.log"
