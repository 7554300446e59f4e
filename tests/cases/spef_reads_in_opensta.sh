#!/usr/bin/env bash
# OpenSTA reads the SPEF with no warning, annotates the victim and the aggressor nets fully, and sees each net's total
# capacitance of the SPEF as its wire capacitance, which holds only where every coupling capacitor is in both nets.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
spef=${1:-$root/sta/coupled_net_1000_600.spef}
script=tests/cases/spef_reads_in_opensta.tcl

fail() { echo "spef in opensta: $*" >&2; exit 1; }
command -v sta >/dev/null || fail "sta is not on PATH"
[ -s "$spef" ] || fail "$spef is missing or empty"
spef=$(realpath "$spef")
cd "$root"
[ -f "$script" ] || fail "$script is missing"

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
log=$scratch/sta.log
AGLITCH_SPEF=$spef sta -no_init -no_splash -exit "$script" >"$log" 2>&1
status=$?
offending=$(grep -m1 -iE 'warning|error' "$log")
[ $status -eq 0 ] || fail "sta exits with status $status${offending:+, $offending}"
[ -z "$offending" ] || fail "sta prints: $offending"

# OPENSTA'S REPORT, EVERY LINE ACCOUNTED FOR
declare -A driver=([victim]="launch/Q output (sg13g2_dfrbp_1)" [aggressor]="aggressor_driver/X output (sg13g2_buf_8)")
declare -A load=([victim]="capture/D input (sg13g2_dfrbp_1)" [aggressor]="aggressor_receiver/D input (sg13g2_dfrbp_1)")
part=start
net=""
partial=""
declare -A wire seen_driver seen_load
number=0
while IFS= read -r line; do
    number=$((number + 1))
    case "$part:$line" in
        start:"Found "*" unannotated drivers.") part=unannotated ;;
        unannotated:"Found "*" partially unannotated drivers.") partial=${line#Found }; partial=${partial%% *}; part=partial ;;
        unannotated:" launch/Q" | unannotated:" aggressor_driver/X") fail "sta leaves the driver${line} unannotated" ;;
        unannotated:" "*) ;;
        partial:" "*) fail "sta leaves the driver${line} partly unannotated" ;;
        *:"Net victim" | *:"Net aggressor") net=${line#Net }; part=net ;;
        net:" Wire capacitance: "*) wire[$net]=${line# Wire capacitance: } ;;
        net:" Pin capacitance: "* | net:" Total capacitance: "* | net:" Number of "* | net:"" | net:"Driver pins" | net:"Load pins") ;;
        net:" ${driver[$net]}") seen_driver[$net]=1 ;;
        net:" ${load[$net]} "*) seen_load[$net]=1 ;;
        *) fail "sta line $number is not understood: $line" ;;
    esac
done <"$log"
[ "$partial" = 0 ] || fail "sta finds ${partial:-no count of} partially unannotated drivers"

# TOTALS OF THE SPEF IN PF
declare -A total
while read -r keyword reference value; do
    case "$reference" in
        \*1) total[victim]=$value ;;
        \*2) total[aggressor]=$value ;;
    esac
done < <(grep '^\*D_NET ' "$spef")
[ -n "${total[victim]:-}" ] && [ -n "${total[aggressor]:-}" ] || fail "$spef has no *D_NET of *1 and *2"

# EACH NET
for net in victim aggressor; do
    [ -n "${seen_driver[$net]:-}" ] || fail "sta reports no driver ${driver[$net]} of net $net"
    [ -n "${seen_load[$net]:-}" ] || fail "sta reports no load ${load[$net]} of net $net"
    [ -n "${wire[$net]:-}" ] || fail "sta reports no wire capacitance of net $net"
    awk -v reported="${wire[$net]}" -v spef="${total[$net]}" 'BEGIN {
        count = split(reported, range, "-")
        if (count == 1)
            range[2] = range[1]
        wanted = spef / 1000
        exit !(count <= 2 && range[1] != "" && range[2] != "" && (range[1] - wanted) ^ 2 <= 1e-12 && (range[2] - wanted) ^ 2 <= 1e-12)
    }' || fail "sta reads a wire capacitance of ${wire[$net]} pF on net $net, where the SPEF gives ${total[$net]} fF"
done
echo "spef in opensta: $spef read with no warning, victim ${wire[victim]} pF and aggressor ${wire[aggressor]} pF"
