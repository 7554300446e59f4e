#!/bin/sh
# Stands in for ngspice: exits with 0 and prints the nodes of a store run, one with a value that is not a number.
echo "stand-in for ngspice, deck $2"
echo "xvictim.net1 = 1.19999999530243695e+00"
echo "xvictim.net3 = 5.5789O388691154482e-01"
exit 0
