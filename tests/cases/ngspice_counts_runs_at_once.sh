#!/bin/sh
# Stands in for ngspice: leaves a mark in the folder AGLITCH_RUNS_AT_ONCE names while it runs, and writes the file
# overlap there when it sees another run's mark. It looks 20 times, 0.1 s apart, so that a second run has time to start.
if [ -z "$AGLITCH_RUNS_AT_ONCE" ] || [ ! -d "$AGLITCH_RUNS_AT_ONCE" ]; then
    echo "Error: AGLITCH_RUNS_AT_ONCE names no folder" >&2
    exit 1
fi
folder="$AGLITCH_RUNS_AT_ONCE"
mark="$folder/running.$$"
touch "$mark" || exit 1
echo "$$" >> "$folder/runs"

look=0
while [ "$look" -lt 20 ]; do
    for other in "$folder"/running.*; do
        if [ "$other" != "$mark" ] && [ -e "$other" ]; then
            touch "$folder/overlap"
        fi
    done
    [ -e "$folder/overlap" ] && break
    sleep 0.1
    look=$((look + 1))
done

rm "$mark" || exit 1
echo "stand-in for ngspice, deck $2"
echo "runs_at_once_mark = 1"
exit 0
