#!/usr/bin/env bash
# Rewriting the committed noise immunity files from their own curves must give the same bytes.
set -euo pipefail
binary=$1
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

cp liberty/immunity/*.lib "$scratch"/
count=$(ls "$scratch"/*.lib | wc -l)
[ "$count" -eq 10 ] || { echo "round trip: liberty/immunity holds $count files, not 10" >&2; exit 1; }
"$binary" immunity --rewrite --out "$scratch" >/dev/null
for file in liberty/immunity/*.lib; do
    cmp "$file" "$scratch/$(basename "$file")" || { echo "round trip: $(basename "$file") changed when rewritten" >&2; exit 1; }
done
echo "round trip: $count files rewritten unchanged"
