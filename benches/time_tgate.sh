#!/usr/bin/env bash
# Median wall time of generating the DAC tgate and signing it off (drc, lvs, pex, tgate_ron at three corners)
# as one whole process, over five runs. A measurement for the README, not a test.
set -euo pipefail
cd "$(dirname "$0")/.."
python=${PYTHON:-.venv/bin/python}
folder=build/bench
mkdir -p "$folder"
cat > "$folder/prims.toml" <<TOML
include = "signoff/prims.limits.toml"
name = "prims"
[library]
cells = ["tgate_wn1p0_wp3p0_l0p15"]
layout = "$folder/{cell}.gds"
schematic = "$folder/{cell}.spice"
[[bench]]
name = "tgate"
deck = "benches/tgate_ron.sp"
TOML
times=()
for run in 1 2 3 4 5; do
    begin=$(date +%s.%N)
    "$python" -c "from borlap.primitives.tgate import tgate; tgate(wp=3.0, out='$folder')"
    signoff run "$folder/prims.toml" --only drc,lvs,pex,spec -v > "$folder/run$run.txt" 2>&1 || true
    grep -q "^PASS  drc" "$folder/run$run.txt" && grep -q "^PASS  lvs" "$folder/run$run.txt" && grep -q "pass tgate_ron" "$folder/run$run.txt" \
        || { echo "run $run did not pass drc and lvs and measure tgate_ron; see $folder/run$run.txt" >&2; exit 1; }
    times+=("$(awk -v end="$(date +%s.%N)" -v begin="$begin" 'BEGIN { print end - begin }')")
done
printf '%s\n' "${times[@]}" | sort -n | awk '{a[NR]=$1} END {printf "median of %d runs: %.1f s (sorted: ", NR, a[int((NR+1)/2)]; for (i=1;i<=NR;i++) printf "%s%.1f", (i>1?", ":""), a[i]; print " s)"}'
