#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# mesh_convergence.sh : default case solved on coarser and finer meshes
# -----------------------------------------------------------------------------
# Prints the table of the solver datasheet's mesh section. Run from the
# project's root after cargo build --release.
set -euo pipefail
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
base=tests/cases/shielded.toml

# name, grading, spine cells, shield cells, filament limit
meshes=(
    "automatic 1.3 - - 1500"
    "coarse 1.1 20,2 10,2 1500"
    "medium 1.1 40,2 20,2 1500"
    "default 1.1 60,4 30,4 1500"
    "fine 1.1 100,4 50,4 1500"
    "reference 1.1 160,6 80,6 2000"
)

echo "| mesh | filaments | R at 200 GHz (Ohm/mm) | rise of R (Ohm/mm) | L at 200 GHz (nH/mm) | fall of L (pH/mm) | L_inf (nH/mm) |"
echo "|---|---:|---:|---:|---:|---:|---:|"
for entry in "${meshes[@]}"; do
    read -r name grading spine shield limit <<<"$entry"
    case_file="$work/$name.toml"
    sed -e "s/^grading = .*/grading = $grading/" -e "s/^max_filaments = .*/max_filaments = $limit/" "$base" >"$case_file"
    if [ "$spine" = "-" ]; then
        sed -i '/^cells = /d' "$case_file"
    else
        awk -v spine="[$spine]" -v shield="[$shield]" \
            '/^cells = / { count++; print "cells = " (count == 1 ? spine : shield); next } { print }' \
            "$case_file" >"$case_file.new"
        sed -i 's/,/, /' "$case_file.new"
        mv "$case_file.new" "$case_file"
    fi
    target/release/abric solve "$case_file" --out "$work/$name" --quiet
    report="$work/$name/report.md"
    value() { grep -F "| $1" "$report" | head -1 | awk -F'|' '{gsub(/ /, "", $3); print $3}'; }
    filaments=$(grep '^| filaments |' "$report" | sed 's/.*| \([0-9]*\) (limit.*/\1/')
    r_top=$(value 'R at 2.0000e11 Hz')
    l_top=$(value 'L at 2.0000e11 Hz')
    rise=$(awk -v a="$r_top" -v b="$(value 'R_dc, loop')" 'BEGIN { printf "%.4f", a - b }')
    fall=$(awk -v a="$(value 'L at 1.0000e6 Hz')" -v b="$l_top" 'BEGIN { printf "%.2f", (a - b) * 1000 }')
    echo "| $name | $filaments | $r_top | $rise | $l_top | $fall | $(value 'L_inf') |"
done
