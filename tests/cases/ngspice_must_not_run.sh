#!/bin/sh
# Stands in for ngspice where no run may start: leaves the file AGLITCH_NGSPICE_MARK names, and fails.
if [ -n "$AGLITCH_NGSPICE_MARK" ]; then
    touch "$AGLITCH_NGSPICE_MARK"
fi
echo "Error: ngspice was started, deck $2" >&2
exit 1
