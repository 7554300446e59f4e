#!/usr/bin/env bash
# Yosys map of tests/cases/slice_design.v onto the slice Liberty file, and a simulation of the mapped netlist against
# the design
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
design="$root/tests/cases/slice_design.v"
script="$root/synth/map_slice.tcl"
simulation="$root/tools/check_mapped_simulation.py"
tool_seconds=300

# ARGUMENTS
usage() { echo "usage: $0 [--design FILE] [--glue LIBERTY]... [--require CELL]... LIBERTY" >&2; exit 2; }
liberty=""
glue=()
required=()
while [ $# -gt 0 ]; do
    case "$1" in
        --design) [ $# -ge 2 ] || usage; design=$2; shift 2 ;;
        --glue) [ $# -ge 2 ] || usage; glue+=("$2"); shift 2 ;;
        --require) [ $# -ge 2 ] || usage; required+=("$2"); shift 2 ;;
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
for tool in yosys timeout python3 iverilog vvp; do
    command -v "$tool" >/dev/null || fail "setup: $tool is not on PATH"
done
for file in "$script" "$simulation"; do
    [ -f "$file" ] || fail "setup: $file is missing"
done
[ -f "$design" ] || fail "setup: design $design is missing"
for file in "$liberty" ${glue[@]+"${glue[@]}"}; do
    [ -f "$file" ] || fail "setup: Liberty file $file is missing"
    [ -s "$file" ] || fail "setup: Liberty file $file is empty"
done

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
log="$scratch/yosys.log"
netlist="$scratch/mapped.v"

# MAP
# ABC's folders and its library cache go to the scratch folder, so that a failed run leaves nothing behind.
TMPDIR="$scratch" timeout "$tool_seconds" yosys -Q -T -q -c "$script" -- "$design" "$netlist" "$liberty" ${glue[@]+"${glue[@]}"} \
    >"$log" 2>&1
status=$?
grep '^map_slice: ' "$log" | sed 's/^map_slice: /  /'

# WARNINGS AND ERRORS
unexpected=$(grep -m1 -E 'Warning|WARNING|Error|ERROR' "$log")

if [ $status -ne 0 ]; then
    fail "yosys: $(describe_status $status)${unexpected:+, $unexpected}"
elif [ -n "$unexpected" ]; then
    fail "yosys: $unexpected"
fi
summary=$(grep -m1 '^map_slice: mapped ' "$log" | sed 's/^map_slice: //')
[ -n "$summary" ] || fail "yosys: no mapping summary"
top=$(grep -m1 '^map_slice: top ' "$log" | sed 's/^map_slice: top //')
[ -n "$top" ] || fail "yosys: no top module named"
[ -s "$netlist" ] || fail "yosys: no netlist written"
for cell in ${required[@]+"${required[@]}"}; do
    count=$(grep -m1 -E "^map_slice: $cell [0-9]+$" "$log" | awk '{print $3}')
    [ -n "$count" ] || fail "yosys: $cell is not a cell of $liberty"
    [ "$count" -gt 0 ] || fail "yosys: no $cell in the mapped netlist"
done
echo "PASS yosys: $summary"

# SIMULATION AGAINST THE DESIGN
timeout "$tool_seconds" python3 "$simulation" --design "$design" --mapped "$netlist" --top "$top" >"$scratch/simulation.log" 2>&1
status=$?
cat "$scratch/simulation.log"
if [ $status -ne 0 ]; then
    grep -q '^FAIL ' "$scratch/simulation.log" || fail "simulation: $(describe_status $status)"
    echo "check_slice_mapping: fails"
    exit 1
fi
grep -q '^PASS simulation: ' "$scratch/simulation.log" || fail "simulation: no result"
echo "check_slice_mapping: passes"
