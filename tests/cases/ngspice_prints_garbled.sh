#!/bin/sh
# Stands in for ngspice: exits with 0 and prints every value and row of a deck with a field that is not a number.
echo "stand-in for ngspice, deck $2"
for node in net1 net2 net3 net4 net5 net6 net7 net8 net9 net10 net11 net12 db clkneg clkpos; do
    echo "state_$node = 1.2O"
done
echo "current_row 0.6 2.4e-4 x"
echo "capacitance_row 0.6 2.4e-4 2.5e-15x"
exit 0
