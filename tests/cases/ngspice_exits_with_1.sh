#!/bin/sh
# Stands in for ngspice: prints a note and exits with status 1.
echo "stand-in for ngspice, deck $2"
exit 1
