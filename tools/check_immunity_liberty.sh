#!/usr/bin/env bash
# OpenSTA and Yosys checks of the noise immunity Liberty files, with a simulation of each mapped netlist against the
# design
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
folder="$root/liberty/immunity"
design="$root/tests/cases/immunity_design.v"
cells="sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1"
temperatures="125C 25C"
corner="tt_1p20V"
simulation="$root/tools/check_mapped_simulation.py"
tool_seconds=300

# ARGUMENTS
usage() {
    echo "usage: $0 [--design FILE] [--cells \"CELL ...\"] [--temperatures \"125C ...\"] [--glue LIBERTY]... [--require CELL]... [FOLDER]" >&2
    exit 2
}
glue=()
required=()
while [ $# -gt 0 ]; do
    case "$1" in
        --design) [ $# -ge 2 ] || usage; design=$2; shift 2 ;;
        --glue) [ $# -ge 2 ] || usage; glue+=("$2"); shift 2 ;;
        --require) [ $# -ge 2 ] || usage; required+=("$2"); shift 2 ;;
        --cells) [ $# -ge 2 ] || usage; cells=$2; shift 2 ;;
        --temperatures) [ $# -ge 2 ] || usage; temperatures=$2; shift 2 ;;
        -h|--help) usage ;;
        -*) usage ;;
        *) folder=$1; shift; [ $# -eq 0 ] || usage ;;
    esac
done

checks=0
failures=0
pass() { checks=$((checks + 1)); echo "PASS $*"; }
fail() { checks=$((checks + 1)); failures=$((failures + 1)); echo "FAIL $*"; }
finish() {
    if [ "$failures" -eq 0 ] && [ "$checks" -gt 0 ]; then
        echo "check_immunity_liberty: all $checks checks pass"
        exit 0
    fi
    echo "check_immunity_liberty: $failures of $checks checks fail"
    exit 1
}
describe_status() {
    case "$1" in
        124) echo "timed out after $tool_seconds s" ;;
        129|1[3-9][0-9]|2[0-9][0-9]) echo "exit status $1, killed by signal $(($1 - 128))" ;;
        *) echo "exit status $1" ;;
    esac
}

# TOOLS AND INPUTS
for tool in sta yosys timeout python3 iverilog vvp; do
    command -v "$tool" >/dev/null || { fail "setup: $tool is not on PATH"; finish; }
done
for script in "$root/sta/read_immunity.tcl" "$root/synth/map_immunity.tcl" "$simulation"; do
    [ -f "$script" ] || { fail "setup: $script is missing"; finish; }
done
[ -f "$design" ] || { fail "setup: design $design is missing"; finish; }
for file in ${glue[@]+"${glue[@]}"}; do
    [ -f "$file" ] || { fail "setup: glue library $file is missing"; finish; }
    [ -s "$file" ] || { fail "setup: glue library $file is empty"; finish; }
done
[ -d "$folder" ] || { fail "setup: folder $folder is missing"; finish; }
[ -n "$cells" ] && [ -n "$temperatures" ] || { fail "setup: no cells or no temperatures to check"; finish; }

mapfile -t files < <(find "$folder" -type f | LC_ALL=C sort)
[ ${#files[@]} -gt 0 ] || { fail "setup: folder $folder holds no file"; finish; }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# OPENSTA, ONE RUN PER FILE
declare -A present
for file in "${files[@]}"; do
    name=$(basename "$file")
    cell=""
    temperature=""
    if [[ $name =~ ^(.+)_${corner}_([0-9]+C)\.lib$ ]]; then
        cell=${BASH_REMATCH[1]}
        temperature=${BASH_REMATCH[2]}
    fi
    if [[ " $cells " != *" $cell "* ]] || [[ " $temperatures " != *" $temperature "* ]]; then
        fail "sta $file: not a file of a checked cell and temperature (CELL_${corner}_TEMP.lib)"
        continue
    fi
    if [ -n "${present[$cell,$temperature]:-}" ]; then
        fail "sta $file: a second file for $cell at $temperature, beside ${present[$cell,$temperature]}"
        continue
    fi
    present[$cell,$temperature]=$file

    log="$scratch/sta_$name.log"
    IMMUNITY_LIBERTY=$file timeout "$tool_seconds" sta -no_init -no_splash -exit "$root/sta/read_immunity.tcl" >"$log" 2>&1
    status=$?
    offending=$(grep -m1 -E 'Warning|Error' "$log")
    if [ $status -ne 0 ]; then
        fail "sta $file: $(describe_status $status)${offending:+, $offending}"
    elif [ -n "$offending" ]; then
        fail "sta $file: $offending"
    elif ! grep -qx "Cell $cell" "$log"; then
        fail "sta $file: no report of cell $cell"
    else
        pass "sta $file: cell $cell, $(grep -c -E '^ [^ ]+ (input|output)' "$log") pins"
    fi
done

# YOSYS, ONE MAP PER TEMPERATURE, AND ITS SIMULATION
glue_words=()
for file in ${glue[@]+"${glue[@]}"}; do glue_words+=(-glue "$file"); done
for temperature in $temperatures; do
    libraries=()
    missing=()
    for cell in $cells; do
        if [ -n "${present[$cell,$temperature]:-}" ]; then
            libraries+=("${present[$cell,$temperature]}")
        else
            missing+=("${cell}_${corner}_${temperature}.lib")
        fi
    done
    if [ ${#missing[@]} -gt 0 ]; then
        fail "yosys $temperature: not run, missing ${missing[*]}"
        continue
    fi

    # ABC's folders and its library cache go to the scratch folder, so that a failed run leaves nothing behind.
    log="$scratch/yosys_$temperature.log"
    netlist="$scratch/mapped_$temperature.v"
    TMPDIR="$scratch" timeout "$tool_seconds" yosys -Q -T -q -c "$root/synth/map_immunity.tcl" -- "$design" "$netlist" \
        "${libraries[@]}" ${glue_words[@]+"${glue_words[@]}"} >"$log" 2>&1
    status=$?
    offending=$(grep -m1 -E 'Warning|WARNING|Error|ERROR' "$log")
    summary=$(grep -m1 '^map_immunity: mapped ' "$log" | sed 's/^map_immunity: //')
    counts=$(grep -E '^map_immunity: [^ ]+ [0-9]+$' "$log" | sed 's/^map_immunity: //' | paste -sd, - | sed 's/,/, /g')
    top=$(grep -m1 '^map_immunity: top ' "$log" | sed 's/^map_immunity: top //')
    absent=""
    for cell in ${required[@]+"${required[@]}"}; do
        grep -qE "^map_immunity: $cell [1-9][0-9]*$" "$log" || absent="${absent:+$absent, }$cell"
    done
    if [ $status -ne 0 ]; then
        fail "yosys $temperature: $(describe_status $status)${offending:+, $offending}"
        continue
    elif [ -n "$offending" ]; then
        fail "yosys $temperature: $offending"
        continue
    elif [ -z "$summary" ] || [ -z "$top" ] || [ ! -s "$netlist" ]; then
        fail "yosys $temperature: no mapping summary, top module or netlist"
        continue
    elif [ -n "$absent" ]; then
        fail "yosys $temperature: no $absent in the mapped netlist ($counts)"
        continue
    fi
    pass "yosys $temperature: $summary; $counts"

    timeout "$tool_seconds" python3 "$simulation" --design "$design" --mapped "$netlist" --top "$top" \
        >"$scratch/simulation_$temperature.log" 2>&1
    status=$?
    grep '^  ' "$scratch/simulation_$temperature.log"
    result=$(grep -m1 -E '^(PASS|FAIL) simulation: ' "$scratch/simulation_$temperature.log" | sed -E 's/^(PASS|FAIL) simulation: //')
    if [ $status -ne 0 ]; then
        fail "simulation $temperature: ${result:-$(describe_status $status), $(tail -n 1 "$scratch/simulation_$temperature.log")}"
        grep '^FAIL simulation: ' "$scratch/simulation_$temperature.log" | tail -n +2 | sed 's/^FAIL simulation: /  /'
    elif [ -z "$result" ]; then
        fail "simulation $temperature: no result"
    else
        pass "simulation $temperature: $result"
    fi
done

finish
