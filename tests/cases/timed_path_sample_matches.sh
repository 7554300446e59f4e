#!/usr/bin/env bash
# OpenSTA's report of the first timed path, from the committed slice and SPEF sample, written afresh must give the
# committed sample's bytes.
set -euo pipefail
binary=$1
sample=${2:-sta/timed_path_1000_600.txt}
spef=${3:-sta/coupled_net_1000_600.spef}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

[ -s "$sample" ] || { echo "timed path sample: $sample is missing from the checkout or empty" >&2; exit 1; }
[ -s "$spef" ] || { echo "timed path sample: $spef is missing from the checkout or empty" >&2; exit 1; }
"$binary" spef --timed-path --sta-spef "$spef" --path-report "$scratch/report.txt" --runs "$scratch/runs"
cmp "$sample" "$scratch/report.txt" || { echo "timed path sample: $sample differs from OpenSTA's report written afresh" >&2; exit 1; }
echo "timed path sample: $sample written afresh unchanged"
