# Fixed points of the edge check

A reversed aggressor edge drives a held-low victim below ground and a held-high victim above VDD. The signed peak then has the wrong sign, so we compare signed peaks with ngspice at fixed points inside the tables, on every victim cell driving the D pin of sg13g2_dfrbp_1, at 125 C and at 25 C. We also list how far the two polarities of each cell lie apart in ngspice at these points, since a fault that swapped the polarities would be caught only where they differ by more than the 20 mV peak bound.

| cell | slew (ps) | L (um) | Lc (um) | temperature (C) | held low peak (mV) | held high peak (mV) | difference (mV) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 100 | 900 | 600 | 125 | 542.0 | 604.7 | 62.7 |
| sg13g2_dfrbp_1 | 100 | 900 | 600 | 25 | 513.9 | 592.1 | 78.2 |
| sg13g2_dfrbp_1 | 200 | 1000 | 800 | 125 | 588.8 | 653.5 | 64.8 |
| sg13g2_dfrbp_1 | 200 | 1000 | 800 | 25 | 559.5 | 640.4 | 80.8 |
| sg13g2_dfrbp_2 | 100 | 900 | 600 | 125 | 438.9 | 518.4 | 79.5 |
| sg13g2_dfrbp_2 | 100 | 900 | 600 | 25 | 396.7 | 495.2 | 98.5 |
| sg13g2_dfrbp_2 | 200 | 1000 | 800 | 125 | 476.1 | 561.6 | 85.5 |
| sg13g2_dfrbp_2 | 200 | 1000 | 800 | 25 | 431.3 | 537.5 | 106.2 |
| sg13g2_sdfbbp_1 | 100 | 900 | 600 | 125 | 541.0 | 604.0 | 63.0 |
| sg13g2_sdfbbp_1 | 100 | 900 | 600 | 25 | 512.7 | 591.4 | 78.7 |
| sg13g2_sdfbbp_1 | 200 | 1000 | 800 | 125 | 587.8 | 652.9 | 65.1 |
| sg13g2_sdfbbp_1 | 200 | 1000 | 800 | 25 | 558.4 | 639.8 | 81.3 |
| sg13g2_dlhq_1 | 100 | 900 | 600 | 125 | 542.0 | 604.6 | 62.6 |
| sg13g2_dlhq_1 | 100 | 900 | 600 | 25 | 513.9 | 592.1 | 78.2 |
| sg13g2_dlhq_1 | 200 | 1000 | 800 | 125 | 588.7 | 653.5 | 64.8 |
| sg13g2_dlhq_1 | 200 | 1000 | 800 | 25 | 559.5 | 640.3 | 80.8 |
| sg13g2_dllrq_1 | 100 | 900 | 600 | 125 | 541.7 | 603.1 | 61.4 |
| sg13g2_dllrq_1 | 100 | 900 | 600 | 25 | 513.4 | 590.3 | 76.9 |
| sg13g2_dllrq_1 | 200 | 1000 | 800 | 125 | 588.4 | 652.0 | 63.6 |
| sg13g2_dllrq_1 | 200 | 1000 | 800 | 25 | 559.1 | 638.7 | 79.6 |

The two polarities differ by more than 20 mV at every fixed point and temperature on sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1.

## Model against ngspice

| cell | pin | polarity | slew (ps) | L (um) | Lc (um) | T (C) | peak at T, ngspice / model (mV) | peak at 25 C, ngspice / model (mV) | V_TICN, ngspice / model (mV) | width at T, ngspice / model (ps) | width ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | D | held_low | 100.0 | 900.0 | 600.0 | 125.0 | 542.0 / 540.7 | 513.9 / 513.0 | 28.12 / 27.65 | 177.3 / 178.1 | 0.09 |
| sg13g2_dfrbp_1 | D | held_low | 200.0 | 1000.0 | 800.0 | 125.0 | 588.8 / 585.3 | 559.5 / 557.7 | 29.21 / 27.61 | 222.4 / 224.0 | 0.15 |
| sg13g2_dfrbp_1 | D | held_high | 100.0 | 900.0 | 600.0 | 125.0 | 604.7 / 600.6 | 592.1 / 588.6 | 12.55 / 12.07 | 209.2 / 210.8 | 0.16 |
| sg13g2_dfrbp_1 | D | held_high | 200.0 | 1000.0 | 800.0 | 125.0 | 653.5 / 648.0 | 640.4 / 634.9 | 13.15 / 13.12 | 262.7 / 265.3 | 0.20 |
| sg13g2_dfrbp_2 | D | held_low | 100.0 | 900.0 | 600.0 | 125.0 | 438.9 / 437.5 | 396.7 / 395.2 | 42.19 / 42.29 | 117.6 / 118.6 | 0.23 |
| sg13g2_dfrbp_2 | D | held_low | 200.0 | 1000.0 | 800.0 | 125.0 | 476.1 / 475.0 | 431.3 / 430.0 | 44.83 / 44.96 | 145.2 / 146.0 | 0.15 |
| sg13g2_dfrbp_2 | D | held_high | 100.0 | 900.0 | 600.0 | 125.0 | 518.4 / 517.7 | 495.2 / 494.8 | 23.11 / 22.92 | 132.1 / 132.5 | 0.07 |
| sg13g2_dfrbp_2 | D | held_high | 200.0 | 1000.0 | 800.0 | 125.0 | 561.6 / 559.9 | 537.5 / 536.8 | 24.10 / 23.04 | 163.4 / 164.1 | 0.09 |
| sg13g2_sdfbbp_1 | D | held_low | 100.0 | 900.0 | 600.0 | 125.0 | 541.0 / 539.9 | 512.7 / 512.1 | 28.31 / 27.80 | 177.5 / 178.3 | 0.10 |
| sg13g2_sdfbbp_1 | D | held_low | 200.0 | 1000.0 | 800.0 | 125.0 | 587.8 / 584.6 | 558.4 / 556.9 | 29.38 / 27.73 | 222.6 / 224.3 | 0.15 |
| sg13g2_sdfbbp_1 | D | held_high | 100.0 | 900.0 | 600.0 | 125.0 | 604.0 / 600.2 | 591.4 / 588.1 | 12.57 / 12.07 | 209.3 / 211.0 | 0.16 |
| sg13g2_sdfbbp_1 | D | held_high | 200.0 | 1000.0 | 800.0 | 125.0 | 652.9 / 647.5 | 639.8 / 634.4 | 13.15 / 13.13 | 262.9 / 265.5 | 0.20 |
| sg13g2_dlhq_1 | D | held_low | 100.0 | 900.0 | 600.0 | 125.0 | 542.0 / 540.7 | 513.9 / 513.0 | 28.14 / 27.65 | 177.2 / 178.1 | 0.09 |
| sg13g2_dlhq_1 | D | held_low | 200.0 | 1000.0 | 800.0 | 125.0 | 588.7 / 585.3 | 559.5 / 557.7 | 29.22 / 27.61 | 222.3 / 224.0 | 0.15 |
| sg13g2_dlhq_1 | D | held_high | 100.0 | 900.0 | 600.0 | 125.0 | 604.6 / 600.6 | 592.1 / 588.6 | 12.56 / 12.07 | 209.2 / 210.8 | 0.16 |
| sg13g2_dlhq_1 | D | held_high | 200.0 | 1000.0 | 800.0 | 125.0 | 653.5 / 648.0 | 640.3 / 634.9 | 13.15 / 13.12 | 262.7 / 265.3 | 0.20 |
| sg13g2_dllrq_1 | D | held_low | 100.0 | 900.0 | 600.0 | 125.0 | 541.7 / 540.4 | 513.4 / 512.7 | 28.23 / 27.71 | 177.2 / 178.2 | 0.10 |
| sg13g2_dllrq_1 | D | held_low | 200.0 | 1000.0 | 800.0 | 125.0 | 588.4 / 585.1 | 559.1 / 557.4 | 29.30 / 27.65 | 222.4 / 224.1 | 0.16 |
| sg13g2_dllrq_1 | D | held_high | 100.0 | 900.0 | 600.0 | 125.0 | 603.1 / 599.4 | 590.3 / 587.3 | 12.76 / 12.08 | 209.3 / 211.3 | 0.19 |
| sg13g2_dllrq_1 | D | held_high | 200.0 | 1000.0 | 800.0 | 125.0 | 652.0 / 646.8 | 638.7 / 633.6 | 13.29 / 13.14 | 262.9 / 265.8 | 0.22 |

## Run

Generated by `aglitch validate` in the run `aglitch validate --points fixed --jobs 6`, with the kit's mos_tt section of cornerMOSlv.lib and the kit's SPICE netlist of the cells.
