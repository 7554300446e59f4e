#!/usr/bin/env bash
# Tests of tools/check_immunity_liberty.sh on the hand-written sample and its broken copies
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
check="$root/tools/check_immunity_liberty.sh"
sample_name=sg13g2_dfrbp_1_tt_1p20V_125C.lib
one_flop=(--design "$here/flop_design.v" --cells sg13g2_dfrbp_1 --temperatures 125C)

if [ -z "${PDK_ROOT:-}" ]; then
    echo "FAIL setup: PDK_ROOT is not set"
    exit 1
fi
kit_liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

source "$here/../expect.sh"

# SAMPLE AND ITS COPIES
expect "sample passes" pass \
    "^PASS sta .*/sample/$sample_name: cell sg13g2_dfrbp_1, 5 pins$" \
    "^PASS yosys 125C: mapped 1 of 1 flops and latches, 0 with clear and preset onto sg13g2_sdfbbp_1, glue 0 cells; sg13g2_dfrbp_1 1$" \
    "^PASS simulation 125C: 4000 steps, 1 output bit compared [0-9]+ times, no mismatch; no flop with clear and preset$" \
    "^check_immunity_liberty: all 3 checks pass$" \
    -- "$check" "${one_flop[@]}" "$here/sample"

expect "garbled copy fails" fail \
    "^FAIL sta .*/garbled/$sample_name: .*syntax error|^FAIL sta .*/garbled/$sample_name: exit status 1" \
    "^FAIL yosys 125C: .*(Syntax error|syntax error)" \
    "^check_immunity_liberty: 2 of 2 checks fail$" \
    -- "$check" "${one_flop[@]}" "$here/garbled"

expect "copy without ff group fails" fail \
    "^FAIL sta .*/no_ff/$sample_name: " \
    "^FAIL yosys 125C: .*\\\$_DFF_PN0_" \
    -- "$check" "${one_flop[@]}" "$here/no_ff"

# UNMAPPED LATCHES
# The full design holds two latches, and the sample has only a flop.
expect "latches without a latch file fail" fail \
    "^PASS sta .*/sample/$sample_name" \
    "^FAIL yosys 125C: " \
    -- "$check" --cells sg13g2_dfrbp_1 --temperatures 125C "$here/sample"

# MISSING AND STRAY INPUTS
expect "missing temperature fails" fail \
    "^PASS yosys 125C: " \
    "^FAIL yosys 25C: not run, missing sg13g2_dfrbp_1_tt_1p20V_25C.lib$" \
    -- "$check" --design "$here/flop_design.v" --cells sg13g2_dfrbp_1 --temperatures "125C 25C" "$here/sample"

expect "default cells with one file fail" fail \
    "^FAIL yosys 125C: not run, missing sg13g2_dfrbp_2_tt_1p20V_125C.lib " \
    "^FAIL yosys 25C: not run, missing sg13g2_dfrbp_1_tt_1p20V_25C.lib " \
    -- "$check" "$here/sample"

mkdir -p "$scratch/empty"
expect "empty folder fails" fail \
    "^FAIL setup: folder .* holds no file$" \
    -- "$check" "${one_flop[@]}" "$scratch/empty"

expect "missing folder fails" fail \
    "^FAIL setup: folder .* is missing$" \
    -- "$check" "${one_flop[@]}" "$scratch/nofolder"

expect "missing design fails" fail \
    "^FAIL setup: design .* is missing$" \
    -- "$check" --design "$scratch/nodesign.v" --cells sg13g2_dfrbp_1 --temperatures 125C "$here/sample"

mkdir -p "$scratch/stray"
cp "$here/sample/$sample_name" "$scratch/stray/"
cp "$here/sample/$sample_name" "$scratch/stray/notes.txt"
expect "stray file fails" fail \
    "^FAIL sta .*/notes.txt: not a file of a checked cell and temperature" \
    "^PASS yosys 125C: " \
    -- "$check" "${one_flop[@]}" "$scratch/stray"

mkdir -p "$scratch/twice/older"
cp "$here/sample/$sample_name" "$scratch/twice/"
cp "$here/sample/$sample_name" "$scratch/twice/older/"
expect "second file of a cell fails" fail \
    "^FAIL sta .*/twice/(older/)?$sample_name: a second file for sg13g2_dfrbp_1 at 125C, beside " \
    -- "$check" "${one_flop[@]}" "$scratch/twice"

# The 125C sample under a 25C name holds a library named for 125C.
mkdir -p "$scratch/renamed"
cp "$here/sample/$sample_name" "$scratch/renamed/sg13g2_dfrbp_1_tt_1p20V_25C.lib"
expect "file named for another temperature fails" fail \
    "^FAIL sta .*/sg13g2_dfrbp_1_tt_1p20V_25C.lib: .*should hold the one library sg13g2_dfrbp_1_tt_1p20V_25C" \
    -- "$check" --design "$here/flop_design.v" --cells sg13g2_dfrbp_1 --temperatures 25C "$scratch/renamed"

# GLUE AND THE CELL FOR CLEAR AND PRESET
expect "required cell missing from the netlist fails" fail \
    "^FAIL yosys 125C: no sg13g2_sdfbbp_1 in the mapped netlist \(sg13g2_dfrbp_1 1\)$" \
    -- "$check" "${one_flop[@]}" --require sg13g2_sdfbbp_1 "$here/sample"

expect "missing glue library fails" fail \
    "^FAIL setup: glue library .*/noglue\.lib is missing$" \
    -- "$check" "${one_flop[@]}" --glue "$scratch/noglue.lib" "$here/sample"

expect "garbled glue library fails" fail \
    "^FAIL yosys 125C: exit status 1, ERROR: Syntax error in liberty file on line [0-9]+\.$" \
    -- "$check" "${one_flop[@]}" --glue "$here/garbled/$sample_name" "$here/sample"

# The immunity files hold no inverter or gate, so the glue of the flops with clear and preset stays unmapped.
mkdir -p "$scratch/hot"
cp "$root"/liberty/immunity/*_125C.lib "$scratch/hot/"
expect "flops with clear and preset without a glue library fail" fail \
    "^FAIL yosys 125C: exit status 1, Error: [0-9]+ Yosys cells left after mapping: " \
    -- "$check" --temperatures 125C "$scratch/hot"

# The same planted fault as in tests/cases/slice_mapping, on a copy of the immunity check
copy="$scratch/preset_unmasked"
mkdir -p "$copy/tools" "$copy/tests/cases"
cp -r "$root/synth" "$root/sta" "$copy/"
cp "$root/tools/check_immunity_liberty.sh" "$root/tools/check_mapped_simulation.py" "$copy/tools/"
cp "$root/tests/cases/immunity_design.v" "$copy/tests/cases/"
patch -s -d "$copy" -p1 <"$root/tests/cases/slice_mapping/preset_unmasked.patch"
expect "techmap without the mask fails the simulation" fail \
    "^PASS yosys 125C: mapped 13 of 13 flops and latches, 9 with clear and preset onto sg13g2_sdfbbp_1" \
    "^FAIL simulation 125C: [0-9]+ mismatches in 4000 steps, first: step [0-9]+ after [a-z_]+ toggled, [a-z_]+(\[[0-7]\])? is 0 in the design and 1 mapped" \
    -- "$copy/tools/check_immunity_liberty.sh" --temperatures 125C --glue "$kit_liberty/sg13g2_stdcell_typ_1p20V_25C.lib" \
    "$scratch/hot"

expect "missing tools fail" fail \
    "^FAIL setup: sta is not on PATH$" \
    -- env PATH=/usr/bin:/bin "$check" "${one_flop[@]}" "$here/sample"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
