#!/usr/bin/env bash
# Tests of tests/cases/spef_reads_in_opensta.sh on the committed sample and its broken copies
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
check="$root/tests/cases/spef_reads_in_opensta.sh"
sample="$root/sta/coupled_net_1000_600.spef"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

source "$here/../expect.sh"

# SAMPLE AND ITS COPIES
expect "sample passes" pass \
    "^spef in opensta: .*coupled_net_1000_600.spef read with no warning, victim 0.073110-0.073110 pF and aggressor 0.073110-0.073110 pF$" \
    -- bash "$check" "$sample"

# OpenSTA then gives the aggressor its ground capacitance alone, with no warning
grep -v -E '^[0-9]+ \*2:[0-9]+ \*1:[0-9]+ |^[0-9]+ \*6:D \*4:D ' "$sample" >"$scratch/coupling_once.spef"
expect "coupling in the victim net only fails" fail \
    "^spef in opensta: sta reads a wire capacitance of 0.026772 pF on net aggressor, where the SPEF gives 73.11030038 fF$" \
    -- bash "$check" "$scratch/coupling_once.spef"

sed 's/\*3:Q\b/*3:QX/' "$sample" >"$scratch/wrong_pin.spef"
expect "pin missing from the netlist fails" fail \
    "^spef in opensta: sta prints: Warning.*pin .*not found" \
    -- bash "$check" "$scratch/wrong_pin.spef"

sed 's/^1 \*3:Q \*1:1 .*/1 *3:Q *1:1 39.4x/' "$sample" >"$scratch/garbled.spef"
expect "garbled value fails" fail \
    "^spef in opensta: sta (prints|exits with status)" \
    -- bash "$check" "$scratch/garbled.spef"

awk '/^\*D_NET \*2/ { exit } { print }' "$sample" >"$scratch/victim_only.spef"
expect "missing aggressor net fails" fail \
    "^spef in opensta: sta leaves the driver aggressor_driver/X unannotated$" \
    -- bash "$check" "$scratch/victim_only.spef"

# MISSING INPUTS AND TOOLS
expect "missing file fails" fail \
    "^spef in opensta: .*/none.spef is missing or empty$" \
    -- bash "$check" "$scratch/none.spef"

expect "missing sta fails" fail \
    "^spef in opensta: sta is not on PATH$" \
    -- env PATH=/usr/bin:/bin bash "$check" "$sample"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
