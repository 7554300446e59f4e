#!/usr/bin/env bash
# Tests of tools/check_slice_mapping.sh and of the techmap of flops with clear and preset
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
check="$root/tools/check_slice_mapping.sh"
slice="$root/liberty/sg13g2_aglitch_slow_1p08V_125C.lib"

if [ -z "${PDK_ROOT:-}" ]; then
    echo "FAIL setup: PDK_ROOT is not set"
    exit 1
fi
kit_verilog="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
glue="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

source "$here/../expect.sh"

# THE KIT'S MODEL
# The simulation check uses the kit's Verilog model of sg13g2_sdfbbp_1 where it lies. Like our ngspice run, it holds Q
# high with RESET_B and SET_B both low, which is why the techmap must mask the preset.
expect "kit model holds Q high with RESET_B and SET_B low" pass \
    "^set alone: Q 1 Q_N 0$" \
    "^both from set, clock low: Q 1 Q_N 0$" \
    "^both from set, clock high: Q 1 Q_N 0$" \
    "^reset alone: Q 0 Q_N 1$" \
    "^both from reset, clock low: Q 1 Q_N 0$" \
    "^both from reset, clock high: Q 1 Q_N 0$" \
    "^reset released, set held: Q 1 Q_N 0$" \
    "^set released, reset held: Q 0 Q_N 1$" \
    -- bash -c 'iverilog -g2012 -s sdfbbp_kit_model -o "$1/kit_model.vvp" "$2" "$3/sg13g2_stdcell.v" "$3/sg13g2_udp.v" 2>/dev/null &&
        vvp -n "$1/kit_model.vvp"' model "$scratch" "$here/sdfbbp_kit_model.v" "$kit_verilog"

# DESIGNS WITH AND WITHOUT CLEAR AND PRESET
expect "flops with clear and preset map to sg13g2_sdfbbp_1 and simulate" pass \
    "^  sg13g2_sdfbbp_1 10$" \
    "^PASS yosys: mapped 14 of 14 flops and latches, 10 with clear and preset onto sg13g2_sdfbbp_1, glue [0-9]+ cells" \
    "^  simulation: mapping_bench\.rtl\.falling_high_high\.flop clock falling, preset high, clear high: both [1-9]" \
    "^PASS simulation: 4000 steps, 15 output bits compared [0-9]+ times, no mismatch; 10 flops with clear and preset, of 8 kinds, each reached every case$" \
    -- "$check" --require sg13g2_sdfbbp_1 "$slice"

expect "design without clear and preset maps to no sg13g2_sdfbbp_1 with the slice alone" pass \
    "^  sg13g2_sdfbbp_1 0$" \
    "^PASS yosys: mapped 4 of 4 flops and latches, 0 with clear and preset onto sg13g2_sdfbbp_1, glue 0 cells$" \
    "^PASS simulation: .*; no flop with clear and preset$" \
    -- "$check" --design "$here/no_clear_preset_design.v" "$slice"

expect "required cell missing from the netlist fails" fail \
    "^FAIL yosys: no sg13g2_sdfbbp_1 in the mapped netlist$" \
    -- "$check" --design "$here/no_clear_preset_design.v" --require sg13g2_sdfbbp_1 "$slice"

expect "vectors that never reach both on a flop fail" fail \
    "^PASS yosys: " \
    "^FAIL simulation: mapping_bench\.rtl\.gated\.flop \(clock rising, preset low, clear low\) never reached both, clear_released, preset_released$" \
    -- "$check" --design "$here/exclusive_design.v" "$slice"

expect "flop named from the glue library fails" fail \
    "^FAIL yosys: exit status 1, Error: the design names sg13g2_dfrbpq_1, which is not a cell of .*/sg13g2_aglitch_slow_1p08V_125C\.lib$" \
    -- "$check" --design "$here/glue_flop_design.v" --glue "$glue" "$slice"

# PLANTED FAULTS OF THE TECHMAP
# Each patch is applied to a copy of the scripts and the techmap, and the copy's check must fail on the simulation.
for fault in preset_unmasked clear_not_inverted clock_not_inverted; do
    copy="$scratch/$fault"
    mkdir -p "$copy/tools" "$copy/tests/cases"
    cp -r "$root/synth" "$copy/"
    cp "$root/tools/check_slice_mapping.sh" "$root/tools/check_mapped_simulation.py" "$copy/tools/"
    cp "$root/tests/cases/slice_design.v" "$copy/tests/cases/"
    if ! patch -s -d "$copy" -p1 <"$here/$fault.patch"; then
        failed=$((failed + 1))
        echo "FAIL $fault: the patch does not apply"
        continue
    fi
    # Without the mask the cell holds Q high where the design clears it.
    first="[a-z_]+(\[[0-7]\])? is [01] in the design and [01x] mapped"
    [ "$fault" != preset_unmasked ] || first="[a-z_]+(\[[0-7]\])? is 0 in the design and 1 mapped"
    expect "techmap with $fault fails the simulation" fail \
        "^PASS yosys: mapped 14 of 14 flops and latches, 10 with clear and preset onto sg13g2_sdfbbp_1" \
        "^FAIL simulation: [0-9]+ mismatches in 4000 steps, first: step [0-9]+ after [a-z_]+ toggled, $first" \
        -- "$copy/tools/check_slice_mapping.sh" "$slice"
done

# MISSING, EMPTY AND GARBLED INPUTS
expect "missing Liberty file fails" fail \
    "^FAIL setup: Liberty file .*/noslice\.lib is missing$" \
    -- "$check" "$scratch/noslice.lib"

: >"$scratch/empty.lib"
expect "empty Liberty file fails" fail \
    "^FAIL setup: Liberty file .*/empty\.lib is empty$" \
    -- "$check" "$scratch/empty.lib"

expect "missing glue library fails" fail \
    "^FAIL setup: Liberty file .*/noglue\.lib is missing$" \
    -- "$check" --glue "$scratch/noglue.lib" "$slice"

expect "missing design fails" fail \
    "^FAIL setup: design .*/nodesign\.v is missing$" \
    -- "$check" --design "$scratch/nodesign.v" "$slice"

# A copy without its last line lacks the library's closing brace.
sed '$d' "$slice" >"$scratch/garbled_slice.lib"
expect "garbled Liberty file fails" fail \
    "^FAIL yosys: exit status 1, ERROR: Syntax error in liberty file on line [0-9]+\.$" \
    -- "$check" "$scratch/garbled_slice.lib"

sed '$d' "$glue" >"$scratch/garbled_glue.lib"
expect "garbled glue library fails" fail \
    "^FAIL yosys: exit status 1, ERROR: Syntax error in liberty file on line [0-9]+\.$" \
    -- "$check" --glue "$scratch/garbled_glue.lib" "$slice"

# TOOLS AND KIT
mkdir -p "$scratch/old_icarus"
printf '#!/bin/sh\necho "Icarus Verilog version 12.0 (stable) ()"\n' >"$scratch/old_icarus/iverilog"
chmod +x "$scratch/old_icarus/iverilog"
expect "Icarus Verilog other than 13 fails" fail \
    "^FAIL simulation: iverilog is not version 13: Icarus Verilog version 12\.0 \(stable\) \(\)$" \
    -- env PATH="$scratch/old_icarus:$PATH" "$check" "$slice"

expect "PDK_ROOT unset fails" fail \
    "^FAIL simulation: PDK_ROOT is not set; the cells' Verilog model is the kit's$" \
    -- env -u PDK_ROOT "$check" "$slice"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
