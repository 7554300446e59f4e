# Glitch accuracy against ngspice

We compare the glitch that our solver predicts from the characterised tables with a transistor-level ngspice run of the same coupled net, at points that no table saw. Each point is run at 125 C and at 25 C. The victim side is heated by trise on every device and by the resistors' own tc1 and dtemp, while the aggressor stays at ambient.

The points are drawn with seed 1481, 12 for each cell, pin and polarity. The first three lie in the last interval of slew, L and Lc in turn, and no coordinate lies within 2 % of a grid value.

## Worst points

| figure | bound | worst |
|---|---|---|
| glitch peak error | 20 mV | 7.11 mV |
| V_TICN error | 15 mV | 1.73 mV |
| width error over max(5 % of the ngspice width, 2 ps) | 1 | 0.258 |
| sg13g2_dfrbp_1 D held_high: V_TICN error over 40 % of the largest ngspice V_TICN (15.53 mV, model 15.53 mV) | 1 | 0.000 |
| sg13g2_dfrbp_1 D held_low: V_TICN error over 40 % of the largest ngspice V_TICN (32.00 mV, model 32.09 mV) | 1 | 0.007 |

## Points

| polarity | slew (ps) | L (um) | Lc (um) | peak 125 C ngspice / model (mV) | peak 25 C ngspice / model (mV) | V_TICN ngspice / model (mV) | width 125 C ngspice / model (ps) | width ratio |
|---|---|---|---|---|---|---|---|---|
| held_low | 255.9 | 964.4 | 727.8 | 565.5 / 563.3 | 535.5 / 534.6 | 30.00 / 28.76 | 207.3 / 208.4 | 0.11 |
| held_low | 352.9 | 958.1 | 359.1 | 377.3 / 376.7 | 346.7 / 345.9 | 30.62 / 30.81 | 142.7 / 143.2 | 0.09 |
| held_low | 205.1 | 938.0 | 774.5 | 594.1 / 590.3 | 565.2 / 562.9 | 28.91 / 27.31 | 212.5 / 214.3 | 0.16 |
| held_low | 45.1 | 761.7 | 546.0 | 555.8 / 553.7 | 529.0 / 527.9 | 26.82 / 25.83 | 156.7 / 157.6 | 0.12 |
| held_low | 384.4 | 776.5 | 473.0 | 474.8 / 474.2 | 442.8 / 442.1 | 32.00 / 32.09 | 150.0 / 150.5 | 0.07 |
| held_low | 351.3 | 969.7 | 344.7 | 366.5 / 365.9 | 336.2 / 335.4 | 30.32 / 30.52 | 140.9 / 141.4 | 0.10 |
| held_low | 289.4 | 972.9 | 391.3 | 400.8 / 400.1 | 370.3 / 369.5 | 30.43 / 30.62 | 148.2 / 148.7 | 0.09 |
| held_low | 251.3 | 725.5 | 339.7 | 416.4 / 415.6 | 386.3 / 385.4 | 30.09 / 30.18 | 119.5 / 120.0 | 0.11 |
| held_low | 176.9 | 954.2 | 773.7 | 592.5 / 588.7 | 563.7 / 561.6 | 28.75 / 27.08 | 213.4 / 215.1 | 0.16 |
| held_low | 222.6 | 745.8 | 468.7 | 499.9 / 499.0 | 470.0 / 469.2 | 29.84 / 29.71 | 143.3 / 143.9 | 0.08 |
| held_low | 304.9 | 853.6 | 340.0 | 385.9 / 385.2 | 355.6 / 354.7 | 30.27 / 30.43 | 130.1 / 130.6 | 0.10 |
| held_low | 143.1 | 737.5 | 638.9 | 600.2 / 595.1 | 572.9 / 569.6 | 27.30 / 25.57 | 171.7 / 173.5 | 0.21 |
| held_high | 296.9 | 817.9 | 765.1 | 680.4 / 674.1 | 668.3 / 661.5 | 12.06 / 12.65 | 239.3 / 242.0 | 0.24 |
| held_high | 296.2 | 963.6 | 341.6 | 423.3 / 423.1 | 407.7 / 407.6 | 15.53 / 15.53 | 162.6 / 162.7 | 0.01 |
| held_high | 385.9 | 774.8 | 758.4 | 681.3 / 674.9 | 669.1 / 662.2 | 12.15 / 12.75 | 235.9 / 238.6 | 0.24 |
| held_high | 379.3 | 765.7 | 727.1 | 671.7 / 665.1 | 659.5 / 652.4 | 12.19 / 12.73 | 228.6 / 231.3 | 0.25 |
| held_high | 387.9 | 716.8 | 375.5 | 491.6 / 491.4 | 477.3 / 477.2 | 14.24 / 14.20 | 151.5 / 151.7 | 0.02 |
| held_high | 41.0 | 844.5 | 742.8 | 683.1 / 676.7 | 672.0 / 665.0 | 11.18 / 11.78 | 233.8 / 236.5 | 0.24 |
| held_high | 163.8 | 869.8 | 426.0 | 512.8 / 512.5 | 499.0 / 498.8 | 13.75 / 13.65 | 169.6 / 169.8 | 0.02 |
| held_high | 67.1 | 821.0 | 613.1 | 634.2 / 628.2 | 622.7 / 617.0 | 11.54 / 11.20 | 204.4 / 206.7 | 0.23 |
| held_high | 24.4 | 777.8 | 622.2 | 651.8 / 644.8 | 640.8 / 633.8 | 11.00 / 11.01 | 202.4 / 205.0 | 0.26 |
| held_high | 124.8 | 756.9 | 442.8 | 557.7 / 556.1 | 545.5 / 544.7 | 12.24 / 11.42 | 162.4 / 163.0 | 0.07 |
| held_high | 315.0 | 864.3 | 478.1 | 530.5 / 530.2 | 516.1 / 516.1 | 14.34 / 14.08 | 184.1 / 184.3 | 0.02 |
| held_high | 320.9 | 973.0 | 513.8 | 525.2 / 525.1 | 510.2 / 510.2 | 15.01 / 14.89 | 202.1 / 202.2 | 0.01 |

## Error histograms

```
sg13g2_dfrbp_1 peak error, model less ngspice (mV), 48 values
  below -20.00         0  
  -20.00 to -15.00     0  
  -15.00 to -10.00     0  
  -10.00 to -5.00     13  #############
  -5.00 to 0.00       35  ###################################
  0.00 to 5.00         0  
  5.00 to 10.00        0  
  10.00 to 15.00       0  
  15.00 to 20.00       0  
  above 20.00          0  

sg13g2_dfrbp_1 V_TICN error, model less ngspice (mV), 24 values
  below -15.00         0  
  -15.00 to -11.25     0  
  -11.25 to -7.50      0  
  -7.50 to -3.75       0  
  -3.75 to 0.00       13  #############
  0.00 to 3.75        11  ###########
  3.75 to 7.50         0  
  7.50 to 11.25        0  
  11.25 to 15.00       0  
  above 15.00          0  

sg13g2_dfrbp_1 width error, model less ngspice (ps), 48 values
  below -20.00         0  
  -20.00 to -15.00     0  
  -15.00 to -10.00     0  
  -10.00 to -5.00      0  
  -5.00 to 0.00        0  
  0.00 to 5.00        48  ################################################
  5.00 to 10.00        0  
  10.00 to 15.00       0  
  15.00 to 20.00       0  
  above 20.00          0  

```

## Run

Generated by `aglitch validate` in the run `aglitch validate --jobs 6`, with the kit's mos_tt section of cornerMOSlv.lib and the kit's SPICE netlist of the cells.
