# Noise immunity curves

For each data, clock, clear and preset pin of the victim cells we find by bisection the largest glitch height at each width that leaves Q and the stored state undisturbed. The glitch is a trapezoid from the pin's held level with 10 ps edges, its width taken at half height. A run is an upset when Q leaves its rail by more than 10 % of VDD, or sits on the far side of VDD/2 2 ns after the glitch. Q drives the D pin of an unheated sg13g2_dfrbp_1, and every device of the cell under test is heated by trise = T - 25 at 25 C ambient.

Each height is the safe end of a bracket narrower than 0.5 % of VDD, and it is the lowest over every state of its row. w0 is the narrowest width at which a full-rail glitch upsets some state, to 0.5 %. The grid widths are w0 times 1 1.1 1.25 1.5 2 3 5 10. An interval whose middle width misses playback (a glitch 5 % below the interpolated height upsets some state, or one 5 % above upsets none) is split there, at most 3 times. A data row's states are both stored values of a flop, or the open latch, at 5 ends of the glitch spread evenly over the setup window before the capturing edge. The setup window reaches back to the earliest end of a 1000 ps full-rail glitch that is stored right, within 1 ps of the latest end still stored wrong.

## Rows

| cell | row | states | w0 at 25 C (ps) | w0 at 125 C (ps) | setup window at 125 C (ps) | widths at 125 C | result |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | D_held_low | 10 | 82.1 | 89.9 | 86.7 | 8 | curve |
| sg13g2_dfrbp_1 | D_held_high | 10 | 80.7 | 80.9 | 97.7 | 8 | curve |
| sg13g2_dfrbp_1 | CLK_held_low | 2 | 62.0 | 65.9 |  | 8 | curve |
| sg13g2_dfrbp_1 | CLK_held_high | 2 | 107.8 | 111.8 |  | 8 | curve |
| sg13g2_dfrbp_1 | RESET_B_held_high | 2 | 88.5 | 93.2 |  | 8 | curve |
| sg13g2_dfrbp_2 | D_held_low | 10 | 80.9 | 88.8 | 89.1 | 8 | curve |
| sg13g2_dfrbp_2 | D_held_high | 10 | 77.4 | 77.8 | 99.2 | 8 | curve |
| sg13g2_dfrbp_2 | CLK_held_low | 2 | 74.3 | 79.2 |  | 8 | curve |
| sg13g2_dfrbp_2 | CLK_held_high | 2 | 109.2 | 113.2 |  | 8 | curve |
| sg13g2_dfrbp_2 | RESET_B_held_high | 2 | 91.6 | 94.9 |  | 8 | curve |
| sg13g2_sdfbbp_1 | D_held_low | 10 | 104.2 | 112.3 | 114.8 | 8 | curve |
| sg13g2_sdfbbp_1 | D_held_high | 10 | 144.8 | 145.5 | 109.4 | 8 | curve |
| sg13g2_sdfbbp_1 | CLK_held_low | 2 | 72.2 | 80.9 |  | 8 | curve |
| sg13g2_sdfbbp_1 | CLK_held_high | 2 | 100.5 | 105.0 |  | 8 | curve |
| sg13g2_sdfbbp_1 | RESET_B_held_high | 2 | 118.3 | 121.1 |  | 8 | curve |
| sg13g2_sdfbbp_1 | SET_B_held_high | 2 | 63.4 | 64.9 |  | 8 | curve |
| sg13g2_dlhq_1 | D_held_low | 5 | 88.1 | 94.9 | 38.3 | 8 | curve |
| sg13g2_dlhq_1 | D_held_high | 5 | 66.4 | 67.5 | 93.8 | 8 | curve |
| sg13g2_dlhq_1 | GATE_held_low | 2 | 47.0 | 51.6 |  | 8 | curve |
| sg13g2_dllrq_1 | D_held_low | 5 | 81.5 | 86.1 | 89.8 | 8 | curve |
| sg13g2_dllrq_1 | D_held_high | 5 | 85.2 | 90.2 | 74.2 | 8 | curve |
| sg13g2_dllrq_1 | GATE_N_held_high | 2 | 80.3 | 81.9 |  | 8 | curve |
| sg13g2_dllrq_1 | RESET_B_held_high | 2 | 33.0 | 32.3 |  | 8 | curve |
| sg13g2_dllrq_1 | RESET_B_held_low | 1 | 42.9 | 44.6 |  | 8 | curve |

## Pins without a curve

| cell | pin | held | reason |
|---|---|---|---|
| sg13g2_dfrbp_1 | RESET_B | low | immune by function: a flop's clear held active holds Q, and a short release changes no state while the clock is still |
| sg13g2_dfrbp_2 | RESET_B | low | immune by function: a flop's clear held active holds Q, and a short release changes no state while the clock is still |
| sg13g2_sdfbbp_1 | RESET_B | low | immune by function: a flop's clear held active holds Q, and a short release changes no state while the clock is still |
| sg13g2_sdfbbp_1 | SET_B | low | immune by function: a flop's preset held active holds Q, and a short release changes no state while the clock is still |
| sg13g2_sdfbbp_1 | SCD | either | no curve: scan data, read only in scan mode with SCE high |
| sg13g2_sdfbbp_1 | SCE | either | no curve: scan enable, a test-mode pin held low in operation |
| sg13g2_dlhq_1 | GATE | high | immune by function: a latch held open follows D, and a short close keeps the value it already holds |
| sg13g2_dllrq_1 | GATE_N | low | immune by function: a latch held open follows D, and a short close keeps the value it already holds |

## Heights

Heights are in mV. A height at a width that is not on that temperature's grid is interpolated linearly between its grid widths and shown in brackets. The shift is the 125 C height less the 25 C height, where both exist. The worst states are those that upset at the unsafe end of the brackets, with the number of widths at which each did.

### sg13g2_dfrbp_1 D_held_low

D held low, glitch ending before the capturing edge of CLK. Worst states at 125 C: q_high_end_0 (8).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 82.1 | 1195.3 | below w0 |  |
| 89.9 | (1133.1) | 1195.3 | 62.2 |
| 90.4 | 1129.7 | (1191.7) | 62.0 |
| 98.9 | (1077.6) | 1120.3 | 42.8 |
| 102.7 | 1054.7 | (1098.1) | 43.4 |
| 112.4 | (1016.9) | 1040.6 | 23.7 |
| 123.2 | 975.0 | (997.8) | 22.8 |
| 134.9 | (947.0) | 951.6 | 4.6 |
| 164.3 | 876.6 | (884.1) | 7.6 |
| 179.9 | (857.9) | 848.4 | -9.5 |
| 246.4 | 778.1 | (775.6) | -2.6 |
| 269.8 | (766.8) | 750.0 | -16.8 |
| 410.7 | 698.4 | (691.2) | -7.2 |
| 449.6 | (692.2) | 675.0 | -17.2 |
| 821.4 | 632.8 | (632.4) | -0.4 |
| 899.3 | beyond the grid | 623.4 |  |

### sg13g2_dfrbp_1 D_held_high

D held high, glitch ending before the capturing edge of CLK. Worst states at 125 C: q_low_end_0 (8).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 80.7 | 1195.3 | below w0 |  |
| 80.9 | (1194.0) | 1195.3 | 1.3 |
| 88.7 | 1143.8 | (1136.1) | -7.6 |
| 89.0 | (1142.5) | 1134.4 | -8.1 |
| 100.8 | 1078.1 | (1065.6) | -12.5 |
| 101.1 | (1077.2) | 1064.1 | -13.1 |
| 121.0 | 1003.1 | (985.6) | -17.5 |
| 121.3 | (1002.4) | 984.4 | -18.0 |
| 161.3 | 909.4 | (882.3) | -27.1 |
| 161.8 | (908.8) | 881.2 | -27.6 |
| 242.0 | 806.2 | (778.9) | -27.3 |
| 242.6 | (805.9) | 778.1 | -27.8 |
| 403.3 | 717.2 | (699.0) | -18.2 |
| 404.4 | (717.0) | 698.4 | -18.6 |
| 806.7 | 651.6 | (642.5) | -9.1 |
| 808.8 | beyond the grid | 642.2 |  |

### sg13g2_dfrbp_1 CLK_held_low

CLK held low, D opposite to Q. Worst states at 125 C: q_high (8).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 62.0 | 1195.3 | below w0 |  |
| 65.9 | (1150.3) | 1195.3 | 45.0 |
| 68.2 | 1125.0 | (1166.8) | 41.8 |
| 72.5 | (1083.2) | 1110.9 | 27.8 |
| 77.4 | 1035.9 | (1066.6) | 30.6 |
| 82.4 | (1010.4) | 1021.9 | 11.5 |
| 92.9 | 956.2 | (965.0) | 8.7 |
| 98.9 | (936.4) | 932.8 | -3.6 |
| 123.9 | 853.1 | (847.4) | -5.7 |
| 131.9 | (841.1) | 820.3 | -20.8 |
| 185.9 | 759.4 | (743.5) | -15.9 |
| 197.8 | (752.2) | 726.6 | -25.6 |
| 309.8 | 684.4 | (670.8) | -13.6 |
| 329.6 | (681.1) | 660.9 | -20.1 |
| 619.6 | 632.8 | (623.8) | -9.0 |
| 659.3 | beyond the grid | 618.7 |  |

### sg13g2_dfrbp_1 CLK_held_high

CLK held high, D changed after the last edge. Worst states at 125 C: q_high (3), q_low (7).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 107.8 | 1195.3 | below w0 |  |
| 111.8 | (1160.7) | 1195.3 | 34.6 |
| 118.6 | 1101.6 | (1129.7) | 28.1 |
| 122.9 | (1073.7) | 1087.5 | 13.8 |
| 134.7 | 998.4 | (1001.8) | 3.3 |
| 139.7 | (978.6) | 965.6 | -12.9 |
| 161.7 | 890.6 | (877.1) | -13.5 |
| 167.6 | (879.2) | 853.1 | -26.1 |
| 215.6 | 787.5 | (764.7) | -22.8 |
| 223.5 | (781.3) | 750.0 | -31.3 |
| 323.3 | 703.1 | (683.0) | -20.1 |
| 335.3 | (699.5) | 675.0 | -24.5 |
| 538.9 | 637.5 | (628.0) | -9.5 |
| 558.8 | (636.3) | 623.4 | -12.9 |
| 1077.8 | 604.7 | (601.7) | -3.0 |
| 1117.6 | beyond the grid | 600.0 |  |

### sg13g2_dfrbp_1 RESET_B_held_high

RESET_B inactive, Q high, CLK at both levels. Worst states at 125 C: clock_high (1), clock_low (7).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 88.5 | 1195.3 | below w0 |  |
| 93.2 | (1160.5) | 1195.3 | 34.8 |
| 97.4 | 1129.7 | (1168.2) | 38.5 |
| 102.6 | (1102.3) | 1134.4 | 32.1 |
| 110.7 | 1059.4 | (1082.7) | 23.4 |
| 116.6 | (1028.3) | 1045.3 | 17.1 |
| 132.8 | 942.2 | (953.8) | 11.6 |
| 139.9 | (926.5) | 914.1 | -12.4 |
| 177.1 | 843.8 | (828.0) | -15.8 |
| 186.5 | (833.3) | 806.2 | -27.0 |
| 265.6 | 745.3 | (726.7) | -18.6 |
| 279.7 | (739.7) | 712.5 | -27.2 |
| 442.7 | 675.0 | (663.3) | -11.7 |
| 466.2 | (672.8) | 656.2 | -16.5 |
| 885.4 | 632.8 | (626.7) | -6.1 |
| 932.4 | beyond the grid | 623.4 |  |

### sg13g2_dfrbp_2 D_held_low

D held low, glitch ending before the capturing edge of CLK. Worst states at 125 C: q_high_end_0 (8).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 80.9 | 1195.3 | below w0 |  |
| 88.8 | (1131.3) | 1195.3 | 64.1 |
| 89.0 | 1129.7 | (1193.7) | 64.0 |
| 97.6 | (1076.0) | 1120.3 | 44.3 |
| 101.1 | 1054.7 | (1099.7) | 45.0 |
| 111.0 | (1015.8) | 1040.6 | 24.8 |
| 121.3 | 975.0 | (999.1) | 24.1 |
| 133.2 | (946.2) | 951.6 | 5.4 |
| 161.8 | 876.6 | (885.1) | 8.6 |
| 177.5 | (857.3) | 848.4 | -8.9 |
| 242.6 | 778.1 | (776.3) | -1.9 |
| 266.3 | (766.5) | 750.0 | -16.5 |
| 404.4 | 698.4 | (691.7) | -6.8 |
| 443.9 | (692.0) | 675.0 | -17.0 |
| 808.8 | 632.8 | (632.6) | -0.2 |
| 887.7 | beyond the grid | 623.4 |  |

### sg13g2_dfrbp_2 D_held_high

D held high, glitch ending before the capturing edge of CLK. Worst states at 125 C: q_low_end_0 (8).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 77.4 | 1195.3 | below w0 |  |
| 77.8 | (1192.6) | 1195.3 | 2.7 |
| 85.1 | 1143.8 | (1142.3) | -1.5 |
| 85.6 | (1141.3) | 1139.1 | -2.2 |
| 96.7 | 1078.1 | (1071.8) | -6.4 |
| 97.2 | (1076.2) | 1068.7 | -7.4 |
| 116.1 | 1003.1 | (987.0) | -16.1 |
| 116.7 | (1001.7) | 984.4 | -17.3 |
| 154.8 | 909.4 | (883.4) | -26.0 |
| 155.6 | (908.4) | 881.2 | -27.1 |
| 232.2 | 810.9 | (779.7) | -31.2 |
| 233.4 | (810.2) | 778.1 | -32.1 |
| 387.0 | 721.9 | (699.5) | -22.4 |
| 389.0 | (721.5) | 698.4 | -23.1 |
| 774.0 | 651.6 | (642.8) | -8.8 |
| 778.0 | beyond the grid | 642.2 |  |

### sg13g2_dfrbp_2 CLK_held_low

CLK held low, D opposite to Q. Worst states at 125 C: q_high (8).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 74.3 | 1195.3 | below w0 |  |
| 79.2 | (1138.9) | 1195.3 | 56.4 |
| 81.7 | 1110.9 | (1166.1) | 55.2 |
| 87.1 | (1069.6) | 1101.6 | 32.0 |
| 92.8 | 1026.6 | (1059.0) | 32.4 |
| 99.0 | (1001.5) | 1012.5 | 11.0 |
| 111.4 | 951.6 | (951.1) | -0.5 |
| 118.8 | (928.1) | 914.1 | -14.0 |
| 148.5 | 834.4 | (829.7) | -4.6 |
| 158.4 | (821.2) | 801.6 | -19.7 |
| 222.8 | 735.9 | (725.4) | -10.5 |
| 237.7 | (728.9) | 707.8 | -21.1 |
| 371.3 | 665.6 | (656.4) | -9.2 |
| 396.1 | (662.8) | 646.9 | -15.9 |
| 742.6 | 623.4 | (618.2) | -5.3 |
| 792.2 | beyond the grid | 614.1 |  |

### sg13g2_dfrbp_2 CLK_held_high

CLK held high, D changed after the last edge. Worst states at 125 C: q_high (3), q_low (7).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 109.2 | 1195.3 | below w0 |  |
| 113.2 | (1160.7) | 1195.3 | 34.6 |
| 120.1 | 1101.6 | (1126.8) | 25.3 |
| 124.5 | (1072.4) | 1082.8 | 10.4 |
| 136.5 | 993.7 | (1000.4) | 6.6 |
| 141.5 | (973.9) | 965.6 | -8.2 |
| 163.8 | 885.9 | (877.1) | -8.8 |
| 169.8 | (874.5) | 853.1 | -21.4 |
| 218.4 | 782.8 | (764.7) | -18.1 |
| 226.4 | (776.6) | 750.0 | -26.6 |
| 327.6 | 698.4 | (683.0) | -15.4 |
| 339.6 | (695.1) | 675.0 | -20.1 |
| 545.9 | 637.5 | (628.0) | -9.5 |
| 566.1 | (636.3) | 623.4 | -12.9 |
| 1091.8 | 604.7 | (601.7) | -3.0 |
| 1132.1 | beyond the grid | 600.0 |  |

### sg13g2_dfrbp_2 RESET_B_held_high

RESET_B inactive, Q high, CLK at both levels. Worst states at 125 C: clock_high (3), clock_low (5).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 91.6 | 1195.3 | below w0 |  |
| 94.9 | (1178.0) | 1195.3 | 17.3 |
| 100.7 | 1148.4 | (1161.1) | 12.6 |
| 104.4 | (1132.0) | 1139.1 | 7.1 |
| 114.5 | 1087.5 | (1092.9) | 5.4 |
| 118.7 | (1065.0) | 1073.4 | 8.4 |
| 137.4 | 965.6 | (981.3) | 15.6 |
| 142.4 | (953.2) | 956.2 | 3.1 |
| 183.1 | 853.1 | (839.7) | -13.5 |
| 189.9 | (845.5) | 820.3 | -25.2 |
| 274.7 | 750.0 | (728.2) | -21.8 |
| 284.8 | (745.9) | 717.2 | -28.7 |
| 457.9 | 675.0 | (665.9) | -9.1 |
| 474.7 | (673.4) | 660.9 | -12.5 |
| 915.7 | 632.8 | (630.5) | -2.4 |
| 949.5 | beyond the grid | 628.1 |  |

### sg13g2_sdfbbp_1 D_held_low

D held low, glitch ending before the capturing edge of CLK. Worst states at 125 C: q_high_end_0 (8), q_low_end_0 (1).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 104.2 | 1195.3 | below w0 |  |
| 112.3 | (1140.5) | 1195.3 | 54.8 |
| 114.6 | 1125.0 | (1179.9) | 54.9 |
| 123.6 | (1082.1) | 1120.3 | 38.2 |
| 130.3 | 1050.0 | (1086.8) | 36.8 |
| 140.4 | (1019.0) | 1035.9 | 17.0 |
| 156.3 | 970.3 | (982.8) | 12.5 |
| 168.5 | (947.3) | 942.2 | -5.1 |
| 208.4 | 871.9 | (868.9) | -3.0 |
| 224.7 | (856.5) | 839.1 | -17.5 |
| 312.6 | 773.4 | (765.6) | -7.8 |
| 337.0 | (764.1) | 745.3 | -18.8 |
| 521.1 | 693.8 | (687.7) | -6.0 |
| 561.7 | (689.4) | 675.0 | -14.4 |
| 1042.2 | 637.5 | (634.9) | -2.6 |
| 1123.4 | beyond the grid | 628.1 |  |

### sg13g2_sdfbbp_1 D_held_high

D held high, glitch ending before the capturing edge of CLK. Worst states at 125 C: q_high_end_0 (1), q_high_end_1 (1), q_low_end_0 (8), q_low_end_1 (1).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 144.8 | 1195.3 | below w0 |  |
| 145.5 | (1191.2) | 1195.3 | 4.1 |
| 159.2 | 1115.6 | (1111.3) | -4.3 |
| 160.1 | (1112.4) | 1106.2 | -6.2 |
| 180.9 | 1031.2 | (1016.5) | -14.7 |
| 181.9 | (1028.8) | 1012.5 | -16.3 |
| 217.1 | 937.5 | (917.1) | -20.4 |
| 218.3 | (935.8) | 914.1 | -21.8 |
| 289.5 | 829.7 | (803.9) | -25.8 |
| 291.0 | (828.7) | 801.6 | -27.1 |
| 434.3 | 731.2 | (709.3) | -22.0 |
| 436.5 | (730.7) | 707.8 | -22.9 |
| 723.8 | 660.9 | (647.7) | -13.3 |
| 727.5 | (660.7) | 646.9 | -13.8 |
| 1447.5 | 618.7 | (614.4) | -4.3 |
| 1455.0 | beyond the grid | 614.1 |  |

### sg13g2_sdfbbp_1 CLK_held_low

CLK held low, D opposite to Q. Worst states at 125 C: q_low (8).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 72.2 | 1195.3 | below w0 |  |
| 79.4 | 1120.3 | below w0 |  |
| 80.9 | (1106.8) | 1195.3 | 88.5 |
| 89.0 | (1033.3) | 1101.6 | 68.3 |
| 90.2 | 1021.9 | (1091.4) | 69.5 |
| 101.1 | (971.0) | 1003.1 | 32.1 |
| 108.3 | 937.5 | (963.2) | 25.7 |
| 121.3 | (900.2) | 890.6 | -9.6 |
| 144.4 | 834.4 | (834.6) | 0.2 |
| 161.8 | (811.8) | 792.2 | -19.6 |
| 216.5 | 740.6 | (731.9) | -8.8 |
| 242.6 | (727.9) | 703.1 | -24.8 |
| 360.9 | 670.3 | (662.0) | -8.3 |
| 404.4 | (664.7) | 646.9 | -17.8 |
| 721.8 | 623.4 | (621.1) | -2.3 |
| 808.8 | beyond the grid | 614.1 |  |

### sg13g2_sdfbbp_1 CLK_held_high

CLK held high, D changed after the last edge. Worst states at 125 C: q_high (3), q_low (5).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 100.5 | 1195.3 | below w0 |  |
| 105.0 | (1155.3) | 1195.3 | 40.0 |
| 110.6 | 1106.2 | (1138.5) | 32.3 |
| 115.5 | (1075.3) | 1087.5 | 12.2 |
| 125.6 | 1012.5 | (1018.3) | 5.8 |
| 131.3 | (987.2) | 979.7 | -7.5 |
| 150.8 | 900.0 | (892.8) | -7.2 |
| 157.5 | (886.1) | 862.5 | -23.6 |
| 201.0 | 796.9 | (777.1) | -19.8 |
| 210.1 | (788.4) | 759.4 | -29.1 |
| 301.5 | 703.1 | (685.9) | -17.2 |
| 315.1 | (698.7) | 675.0 | -23.7 |
| 502.5 | 637.5 | (629.0) | -8.5 |
| 525.1 | (636.0) | 623.4 | -12.6 |
| 1005.1 | 604.7 | (602.0) | -2.7 |
| 1050.3 | beyond the grid | 600.0 |  |

### sg13g2_sdfbbp_1 RESET_B_held_high

RESET_B inactive, Q high, CLK at both levels. Worst states at 125 C: clock_high (8), clock_low (3).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 118.3 | 1195.3 | below w0 |  |
| 121.1 | (1175.4) | 1195.3 | 19.9 |
| 130.1 | 1110.9 | (1121.8) | 10.9 |
| 133.2 | (1094.7) | 1096.9 | 2.1 |
| 147.9 | 1017.2 | (1009.7) | -7.4 |
| 151.4 | (1005.6) | 989.1 | -16.5 |
| 177.5 | 918.8 | (900.2) | -18.6 |
| 181.6 | (911.5) | 885.9 | -25.5 |
| 236.6 | 815.6 | (788.1) | -27.6 |
| 242.2 | (811.2) | 778.1 | -33.1 |
| 354.9 | 721.9 | (699.6) | -22.3 |
| 363.3 | (719.6) | 693.8 | -25.8 |
| 591.5 | 656.2 | (640.7) | -15.5 |
| 605.4 | (655.3) | 637.5 | -17.8 |
| 1183.0 | 614.1 | (606.2) | -7.9 |
| 1210.9 | beyond the grid | 604.7 |  |

### sg13g2_sdfbbp_1 SET_B_held_high

SET_B inactive, Q low, CLK at both levels. Worst states at 125 C: clock_high (8).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 63.4 | 1195.3 | below w0 |  |
| 64.9 | (1182.1) | 1195.3 | 13.3 |
| 69.8 | 1139.1 | (1146.3) | 7.2 |
| 71.4 | (1126.9) | 1129.7 | 2.8 |
| 79.3 | 1068.7 | (1069.1) | 0.3 |
| 81.1 | (1059.4) | 1054.7 | -4.7 |
| 95.1 | 989.1 | (973.9) | -15.2 |
| 97.4 | (981.8) | 960.9 | -20.8 |
| 126.8 | 885.9 | (863.1) | -22.9 |
| 129.8 | (881.1) | 853.1 | -28.0 |
| 190.3 | 782.8 | (752.8) | -30.1 |
| 194.7 | (779.5) | 745.3 | -34.2 |
| 317.1 | 689.1 | (665.8) | -23.3 |
| 324.6 | (687.5) | 660.9 | -26.6 |
| 634.2 | 623.4 | (611.7) | -11.7 |
| 649.1 | beyond the grid | 609.4 |  |

### sg13g2_dlhq_1 D_held_low

D held low, glitch ending before the capturing edge of GATE. Worst states at 125 C: q_low_end_0 (8), q_low_end_1 (1).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 88.1 | 1195.3 | below w0 |  |
| 94.9 | (1096.7) | 1195.3 | 98.6 |
| 96.9 | 1068.7 | (1165.5) | 96.8 |
| 104.4 | (1009.8) | 1050.0 | 40.2 |
| 110.1 | 965.6 | (1007.1) | 41.5 |
| 118.7 | (929.1) | 942.2 | 13.1 |
| 132.1 | 871.9 | (878.5) | 6.6 |
| 142.4 | (847.8) | 829.7 | -18.1 |
| 176.2 | 768.8 | (763.0) | -5.7 |
| 189.9 | (757.1) | 735.9 | -21.1 |
| 264.3 | 693.8 | (684.5) | -9.2 |
| 284.8 | (688.3) | 670.3 | -18.0 |
| 440.4 | 646.9 | (643.4) | -3.4 |
| 474.7 | (644.7) | 637.5 | -7.2 |
| 880.9 | 618.7 | (617.5) | -1.3 |
| 949.5 | beyond the grid | 614.1 |  |

### sg13g2_dlhq_1 D_held_high

D held high, glitch ending before the capturing edge of GATE. Worst states at 125 C: q_high_end_0 (8), q_high_end_1 (1).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 66.4 | 1195.3 | below w0 |  |
| 67.5 | (1179.9) | 1195.3 | 15.4 |
| 73.1 | 1096.9 | (1101.9) | 5.0 |
| 74.2 | (1086.1) | 1082.8 | -3.3 |
| 83.1 | 1003.1 | (997.0) | -6.1 |
| 84.4 | (996.5) | 984.4 | -12.2 |
| 99.7 | 918.8 | (899.3) | -19.5 |
| 101.2 | (913.0) | 890.6 | -22.4 |
| 132.9 | 796.9 | (776.3) | -20.6 |
| 135.0 | (794.1) | 768.8 | -25.3 |
| 199.3 | 707.8 | (688.3) | -19.5 |
| 202.4 | (706.4) | 684.4 | -22.0 |
| 332.2 | 646.9 | (634.8) | -12.1 |
| 337.4 | (646.3) | 632.8 | -13.5 |
| 664.4 | 609.4 | (601.0) | -8.4 |
| 674.8 | beyond the grid | 600.0 |  |

### sg13g2_dlhq_1 GATE_held_low

GATE at its closing level, D opposite to Q. Worst states at 125 C: q_high (8).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 47.0 | 1195.3 | below w0 |  |
| 51.6 | (1131.3) | 1195.3 | 64.1 |
| 51.7 | 1129.7 | (1193.8) | 64.1 |
| 56.7 | (1082.7) | 1125.0 | 42.3 |
| 58.7 | 1064.1 | (1101.9) | 37.9 |
| 64.5 | (1013.7) | 1035.9 | 22.2 |
| 70.5 | 960.9 | (985.7) | 24.7 |
| 77.3 | (932.1) | 928.1 | -4.0 |
| 94.0 | 862.5 | (858.7) | -3.8 |
| 103.1 | (842.4) | 820.3 | -22.1 |
| 140.9 | 759.4 | (748.1) | -11.2 |
| 154.7 | (748.4) | 721.9 | -26.5 |
| 234.9 | 684.4 | (667.2) | -17.2 |
| 257.8 | (678.4) | 651.6 | -26.9 |
| 469.8 | 623.4 | (613.0) | -10.4 |
| 515.6 | beyond the grid | 604.7 |  |

### sg13g2_dllrq_1 D_held_low

D held low, glitch ending before the capturing edge of GATE_N. Worst states at 125 C: q_low_end_0 (4), q_low_end_1 (7), q_low_end_2 (1).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 81.5 | 1195.3 | below w0 |  |
| 86.1 | (1129.9) | 1195.3 | 65.4 |
| 89.7 | 1078.1 | (1138.4) | 60.3 |
| 94.7 | (1034.0) | 1059.4 | 25.4 |
| 101.9 | 970.3 | (999.1) | 28.8 |
| 107.6 | (946.8) | 951.6 | 4.8 |
| 122.3 | 885.9 | (881.2) | -4.8 |
| 129.1 | (867.1) | 848.4 | -18.7 |
| 163.0 | 773.4 | (763.4) | -10.0 |
| 172.1 | (765.1) | 740.6 | -24.4 |
| 244.5 | 698.4 | (685.4) | -13.0 |
| 258.2 | (694.1) | 675.0 | -19.1 |
| 407.5 | 646.9 | (638.4) | -8.5 |
| 430.3 | (645.3) | 632.8 | -12.5 |
| 815.1 | 618.7 | (616.0) | -2.7 |
| 860.6 | beyond the grid | 614.1 |  |

### sg13g2_dllrq_1 D_held_high

D held high, glitch ending before the capturing edge of GATE_N. Worst states at 125 C: q_high_end_0 (8), q_high_end_1 (2), q_high_end_2 (1).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 85.2 | 1195.3 | below w0 |  |
| 90.2 | (1118.4) | 1190.6 | 72.2 |
| 93.7 | 1064.1 | (1135.6) | 71.5 |
| 99.2 | (1027.8) | 1050.0 | 22.2 |
| 106.5 | 979.7 | (996.9) | 17.3 |
| 112.7 | (946.7) | 951.6 | 4.8 |
| 127.8 | 867.2 | (863.9) | -3.3 |
| 135.2 | (848.2) | 820.3 | -27.9 |
| 170.3 | 759.4 | (743.7) | -15.7 |
| 180.3 | (750.0) | 721.9 | -28.2 |
| 255.5 | 679.7 | (667.1) | -12.5 |
| 270.5 | (675.6) | 656.2 | -19.3 |
| 425.9 | 632.8 | (623.9) | -8.9 |
| 450.8 | (631.2) | 618.7 | -12.4 |
| 851.7 | 604.7 | (602.1) | -2.6 |
| 901.6 | beyond the grid | 600.0 |  |

### sg13g2_dllrq_1 GATE_N_held_high

GATE_N at its closing level, D opposite to Q. Worst states at 125 C: q_high (5), q_low (3).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 80.3 | 1195.3 | below w0 |  |
| 81.9 | (1178.6) | 1195.3 | 16.7 |
| 88.3 | 1115.6 | (1126.3) | 10.7 |
| 90.1 | (1103.4) | 1106.2 | 2.8 |
| 100.3 | 1035.9 | (1032.4) | -3.5 |
| 102.4 | (1026.6) | 1017.2 | -9.4 |
| 120.4 | 946.9 | (926.7) | -20.1 |
| 122.9 | (939.8) | 914.1 | -25.8 |
| 160.5 | 834.4 | (810.8) | -23.6 |
| 163.9 | (829.7) | 801.6 | -28.1 |
| 240.8 | 721.9 | (704.8) | -17.1 |
| 245.8 | (719.8) | 698.4 | -21.4 |
| 401.3 | 656.2 | (649.5) | -6.7 |
| 409.7 | (655.6) | 646.9 | -8.7 |
| 802.5 | 623.4 | (619.9) | -3.5 |
| 819.3 | beyond the grid | 618.7 |  |

### sg13g2_dllrq_1 RESET_B_held_high

RESET_B inactive, Q high, GATE_N at both levels. Worst states at 125 C: clock_high (8), clock_low (1).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 32.3 | below w0 | 1195.3 |  |
| 33.0 | 1195.3 | (1182.1) | -13.3 |
| 35.5 | (1160.3) | 1139.1 | -21.2 |
| 36.3 | 1148.4 | (1127.7) | -20.7 |
| 40.4 | (1095.4) | 1073.4 | -22.0 |
| 41.3 | 1082.8 | (1063.5) | -19.3 |
| 48.4 | (1018.2) | 989.1 | -29.1 |
| 49.6 | 1007.8 | (981.8) | -26.0 |
| 64.6 | (922.7) | 885.9 | -36.8 |
| 66.1 | 914.1 | (880.9) | -33.2 |
| 96.8 | (813.7) | 778.1 | -35.6 |
| 99.1 | 806.2 | (775.0) | -31.3 |
| 161.4 | (717.9) | 689.1 | -28.8 |
| 165.2 | 712.5 | (687.6) | -24.9 |
| 322.8 | (645.4) | 628.1 | -17.3 |
| 330.4 | 642.2 | beyond the grid |  |

### sg13g2_dllrq_1 RESET_B_held_low

RESET_B active with GATE_N open and D high, Q held low by the clear. Worst states at 125 C: gate_open (8).

| width (ps) | 25 C | 125 C | shift |
|---|---|---|---|
| 42.9 | 1195.3 | below w0 |  |
| 44.6 | (1160.1) | 1195.3 | 35.2 |
| 47.2 | 1106.2 | (1138.1) | 31.8 |
| 49.1 | (1080.4) | 1096.9 | 16.5 |
| 53.6 | 1017.2 | (1032.9) | 15.7 |
| 55.8 | (1000.5) | 1003.1 | 2.6 |
| 64.4 | 932.8 | (930.8) | -2.0 |
| 66.9 | (922.2) | 909.4 | -12.9 |
| 85.8 | 843.8 | (825.9) | -17.8 |
| 89.2 | (836.7) | 810.9 | -25.8 |
| 128.7 | 754.7 | (732.0) | -22.6 |
| 133.8 | (750.5) | 721.9 | -28.6 |
| 214.6 | 684.4 | (666.7) | -17.6 |
| 223.0 | (682.3) | 660.9 | -21.4 |
| 429.1 | 632.8 | (622.0) | -10.9 |
| 446.1 | beyond the grid | 618.7 |  |

## Run

Generated by `aglitch immunity --jobs 6` with the kit's mos_tt section of cornerMOSlv.lib and the kit's SPICE netlist of the cells. It ran 13020 ngspice decks holding 21752 copies of a cell in 31.5 minutes with 6 workers, and split 0 intervals of the width grid.
