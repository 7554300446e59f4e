#!/bin/sh
# Stands in for ngspice on a batch of AGLITCH_BATCH_ITERATIONS transients, iteration k tagged "glitch=k" and stopping
# at 3 ns, with its begin markers and tags as src/spice/batch.hpp sets out. AGLITCH_BATCH_FAULT may hold one fault:
# "short K T" stops iteration K at T seconds without a message, "untagged K" leaves out its tag, "error K" logs an
# error inside it on standard error, "printed K" prints one inside it on standard output, "unmarked K" leaves out its
# begin marker on standard error, and "timeless K" tags it with a time that is no number.
count=${AGLITCH_BATCH_ITERATIONS:-0}
fault=${AGLITCH_BATCH_FAULT:-none}
kind=$(echo "$fault" | cut -d' ' -f1)
at=$(echo "$fault" | cut -s -d' ' -f2)
value=$(echo "$fault" | cut -s -d' ' -f3)

echo "stand-in for ngspice, deck $2"
k=1
while [ "$k" -le "$count" ]; do
    echo "batch_begin $k"
    [ "$kind" = unmarked ] && [ "$k" = "$at" ] || echo "batch_begin $k" >&2
    echo "Note: Starting dynamic gmin stepping" >&2
    last=3e-09
    if [ "$k" = "$at" ]; then
        case "$kind" in
        short)
            last=$value ;;
        error)
            echo "Error: no such vector q_low" >&2 ;;
        printed)
            echo "Error: measure  final_q_low  FIND(TRIG) : out of interval" ;;
        timeless)
            last=3e-O9 ;;
        esac
    fi
    echo "final_q_low_$k = 1.0e-06"
    if ! { [ "$kind" = untagged ] && [ "$k" = "$at" ]; }; then
        echo "batch_tag $k glitch=$k last_time = $last"
    fi
    k=$((k + 1))
done
echo "ngspice-45 done"
exit 0
