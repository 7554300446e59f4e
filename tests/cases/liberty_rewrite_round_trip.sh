#!/usr/bin/env bash
# Rewriting the committed Liberty slice from its own tables must give the same bytes.
set -euo pipefail
binary=$1
slice=${2:-liberty/sg13g2_aglitch_slow_1p08V_125C.lib}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

[ -s "$slice" ] || { echo "round trip: $slice is missing or empty" >&2; exit 1; }
cp "$slice" "$scratch/slice.lib"
"$binary" liberty --rewrite --out "$scratch/slice.lib" >/dev/null
cmp "$slice" "$scratch/slice.lib" || { echo "round trip: $slice changed when rewritten" >&2; exit 1; }
echo "round trip: $slice rewritten unchanged"
