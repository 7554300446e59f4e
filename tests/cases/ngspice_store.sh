#!/bin/sh
# Stands in for ngspice on a store run of sg13g2_dfrbp_1 CLK held low: exits with 0 and prints the end of the transient
# as print all does. AGLITCH_STORE_FAULT may hold one fault: "missing" leaves out Q of the state q_high, and "garbled"
# prints it with a field that is not a number.
fault=${AGLITCH_STORE_FAULT:-none}

echo "stand-in for ngspice, deck $2"
echo "No. of Data Rows : 1"
echo "vsupply#branch = -1.00000000000000000e-09"
echo "time = 1.00000000000000006e-09"
echo "vdd = 1.20000000000000018e+00"
echo "q_q_low = 2.05532153418362617e-06"
case "$fault" in
missing) ;;
garbled) echo "q_q_high = 1.19999O" ;;
*) echo "q_q_high = 1.19999799862474321e+00" ;;
esac
echo "xcell_q_low.net9 = -5.6843432401562297e-03"
exit 0
