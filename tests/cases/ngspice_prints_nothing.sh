#!/bin/sh
# Stands in for ngspice: exits with 0 but prints none of the values or rows that a deck asks for.
echo "stand-in for ngspice, deck $2"
exit 0
