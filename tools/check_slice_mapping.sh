#!/usr/bin/env bash
# Yosys map of tests/cases/slice_design.v onto the slice Liberty file alone
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
design="$root/tests/cases/slice_design.v"
script="$root/synth/map_slice.tcl"
tool_seconds=300

# Warnings that every run on the slice alone gives, with the reason. The slice has no inverter and no gate of two
# inputs, so ABC makes no gate library of it and Yosys falls back to reading the Liberty file, which maps no logic.
# A design whose mappable part leaves any logic for abc therefore fails on the error that follows.
expected_warnings=(
    '^Warning: ABC: failed to rename .*/yosys_merged_[0-9a-f]+\.scl\.[0-9]+\.tmp to .*/yosys_merged_[0-9a-f]+\.scl, falling back to liberty format$'
    '^Warning: ABC: Merged scl conversion failed, using liberty format$'
)
expected_reason="the slice has no inverter or two-input gate, so ABC cannot convert it to its own library format"

# ARGUMENTS
usage() { echo "usage: $0 [--design FILE] LIBERTY" >&2; exit 2; }
liberty=""
while [ $# -gt 0 ]; do
    case "$1" in
        --design) [ $# -ge 2 ] || usage; design=$2; shift 2 ;;
        -h|--help) usage ;;
        -*) usage ;;
        *) [ -z "$liberty" ] || usage; liberty=$1; shift ;;
    esac
done
[ -n "$liberty" ] || usage

fail() { echo "FAIL $*"; echo "check_slice_mapping: fails"; exit 1; }
describe_status() {
    case "$1" in
        124) echo "timed out after $tool_seconds s" ;;
        129|1[3-9][0-9]|2[0-9][0-9]) echo "exit status $1, killed by signal $(($1 - 128))" ;;
        *) echo "exit status $1" ;;
    esac
}

# TOOLS AND INPUTS
for tool in yosys timeout; do
    command -v "$tool" >/dev/null || fail "setup: $tool is not on PATH"
done
[ -f "$script" ] || fail "setup: $script is missing"
[ -f "$design" ] || fail "setup: design $design is missing"
[ -f "$liberty" ] || fail "setup: Liberty file $liberty is missing"
[ -s "$liberty" ] || fail "setup: Liberty file $liberty is empty"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
log="$scratch/yosys.log"

# MAP
timeout "$tool_seconds" yosys -Q -T -q -c "$script" -- "$design" "$liberty" >"$log" 2>&1
status=$?
grep '^map_slice: ' "$log" | sed 's/^map_slice: /  /'

# WARNINGS AND ERRORS
unexpected=""
expected=0
while IFS= read -r line; do
    known=0
    for pattern in "${expected_warnings[@]}"; do
        if [[ $line =~ $pattern ]]; then known=1; fi
    done
    if [ $known -eq 1 ]; then
        expected=$((expected + 1))
    elif [ -z "$unexpected" ]; then
        unexpected=$line
    fi
done < <(grep -E 'Warning|WARNING|Error|ERROR' "$log")
[ $expected -eq 0 ] || echo "  $expected expected ABC warnings: $expected_reason"

if [ $status -ne 0 ]; then
    fail "yosys: $(describe_status $status)${unexpected:+, $unexpected}"
elif [ -n "$unexpected" ]; then
    fail "yosys: $unexpected"
fi
summary=$(grep -m1 '^map_slice: mapped ' "$log" | sed 's/^map_slice: //')
[ -n "$summary" ] || fail "yosys: no mapping summary"
echo "PASS yosys: $summary"
echo "check_slice_mapping: passes"
