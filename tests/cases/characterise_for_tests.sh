#!/usr/bin/env bash
# The tables that the glitch model tests share. CI characterises them as a stage of its own before the tests and names
# that folder in AGLITCH_CHARACTERISED, so that the tests read the same tables instead of characterising them twice.
set -euo pipefail
[ $# -eq 3 ] || { echo "usage: $0 TABLES RUNS AGLITCH" >&2; exit 2; }
tables=$1
runs=$2
binary=$3

rm -rf "$tables"
if [ -n "${AGLITCH_CHARACTERISED:-}" ]; then
    [ -d "$AGLITCH_CHARACTERISED" ] || { echo "AGLITCH_CHARACTERISED names $AGLITCH_CHARACTERISED, which is no folder" >&2; exit 1; }
    cp -r "$AGLITCH_CHARACTERISED" "$tables"
    echo "characterise_for_tests: the tables of $AGLITCH_CHARACTERISED"
else
    "$binary" characterise --out "$tables" --runs "$runs" --jobs 2
fi
