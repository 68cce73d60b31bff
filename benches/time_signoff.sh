#!/usr/bin/env bash
# Median wall time of generating one reference cell and signing it off (drc, lvs, pex and its bench row)
# as one whole process, over five runs: tgate (tgate_ron at three corners) or pair (pair_offset over
# 30 samples). A measurement for the README, not a test.
set -euo pipefail
cd "$(dirname "$0")/.."
python=${PYTHON:-.venv/bin/python}
case "${1:-}" in
    tgate)
        cell=tgate_wn1p0_wp3p0_l0p15 row=tgate_ron deck=benches/tgate_ron.sp
        generate="from borlap.primitives.tgate import tgate; tgate(wp=3.0, out='build/bench')" ;;
    pair)
        cell=diff_pair_pfet_w8p75_l1p0_f8_abba_baab row=pair_offset deck=benches/pair_offset.sp
        generate="from borlap.primitives.diff_pair import diff_pair; diff_pair(w=8.75, out='build/bench')" ;;
    *)
        echo "usage: $0 tgate|pair" >&2; exit 2 ;;
esac
folder=build/bench
mkdir -p "$folder"
cat > "$folder/prims.toml" <<TOML
include = "signoff/prims.limits.toml"
name = "prims"
[library]
cells = ["$cell"]
layout = "$folder/{cell}.gds"
schematic = "$folder/{cell}.spice"
[[bench]]
name = "${row%%_*}"
deck = "$deck"
TOML
times=()
for run in 1 2 3 4 5; do
    begin=$(date +%s.%N)
    "$python" -c "$generate"
    signoff run "$folder/prims.toml" --only drc,lvs,pex,spec -v > "$folder/run$run.txt" 2>&1 || true
    grep -q "^PASS  drc" "$folder/run$run.txt" && grep -q "^PASS  lvs" "$folder/run$run.txt" && grep -q "pass $row" "$folder/run$run.txt" \
        || { echo "run $run did not pass drc and lvs and measure $row; see $folder/run$run.txt" >&2; exit 1; }
    times+=("$(awk -v end="$(date +%s.%N)" -v begin="$begin" 'BEGIN { print end - begin }')")
done
printf '%s\n' "${times[@]}" | sort -n | awk '{a[NR]=$1} END {printf "median of %d runs: %.1f s (sorted: ", NR, a[int((NR+1)/2)]; for (i=1;i<=NR;i++) printf "%s%.1f", (i>1?", ":""), a[i]; print " s)"}'
