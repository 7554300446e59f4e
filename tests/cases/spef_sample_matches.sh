#!/usr/bin/env bash
# The committed SPEF sample of the first timed path, written afresh by the command, must give the same bytes.
set -euo pipefail
binary=$1
sample=${2:-sta/coupled_net_1000_600.spef}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

[ -s "$sample" ] || { echo "spef sample: $sample is missing from the checkout or empty" >&2; exit 1; }
"$binary" spef --length-um 1000 --coupled-um 600 --temperature-c 125 --output "$scratch/sample.spef"
cmp "$sample" "$scratch/sample.spef" || { echo "spef sample: $sample differs from the file the command writes" >&2; exit 1; }
echo "spef sample: $sample written afresh unchanged"
