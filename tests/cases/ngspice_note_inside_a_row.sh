#!/bin/sh
# Stands in for ngspice: a note on standard error falls between the two halves of a row on standard output,
# as ngspice's gmin stepping notes did inside buffered rows of the receiver pin decks.
echo "stand-in for ngspice, deck $2"
echo "state_net1 = 0.5"
printf "current_row 0.6 "
echo "Note: Starting dynamic gmin stepping" >&2
echo "2.4e-4"
exit 0
