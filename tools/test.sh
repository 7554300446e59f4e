#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/setup.sh"

ctest --test-dir build --output-on-failure -j "$(nproc)" -LE miss

# LISTED MISSES
# Each is run and its result printed, and a miss does not fail the suite. A listed miss that passes is named, so that
# it leaves tests/misses.txt and signoff/pending.
echo "== listed misses (tests/misses.txt), run apart"
if ctest --test-dir build --output-on-failure -L miss; then
  echo "every listed miss passes now: take it out of tests/misses.txt and signoff/pending"
fi
