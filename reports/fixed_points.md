# Fixed points of the edge check

A reversed aggressor edge drives a held-low victim below ground and a held-high victim above VDD. The signed peak then has the wrong sign, so we compare signed peaks with ngspice at fixed points inside the tables, on every victim cell driving the D pin of sg13g2_dfrbp_1, at 125 C and at 25 C. We also list how far the two polarities of each cell lie apart in ngspice at these points, since a fault that swapped the polarities would be caught only where they differ by more than the 20 mV peak bound.

| cell | slew (ps) | L (um) | Lc (um) | temperature (C) | held low peak (mV) | held high peak (mV) | difference (mV) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 100 | 900 | 600 | 125 | 542.0 | 604.8 | 62.8 |
| sg13g2_dfrbp_1 | 100 | 900 | 600 | 25 | 513.6 | 592.3 | 78.7 |
| sg13g2_dfrbp_1 | 200 | 1000 | 800 | 125 | 588.7 | 653.6 | 64.8 |
| sg13g2_dfrbp_1 | 200 | 1000 | 800 | 25 | 559.5 | 640.4 | 81.0 |
| sg13g2_dfrbp_2 | 100 | 900 | 600 | 125 | 438.7 | 518.0 | 79.4 |
| sg13g2_dfrbp_2 | 100 | 900 | 600 | 25 | 396.6 | 495.1 | 98.5 |
| sg13g2_dfrbp_2 | 200 | 1000 | 800 | 125 | 475.7 | 561.5 | 85.7 |
| sg13g2_dfrbp_2 | 200 | 1000 | 800 | 25 | 431.2 | 537.4 | 106.2 |
| sg13g2_sdfbbp_1 | 100 | 900 | 600 | 125 | 541.0 | 604.2 | 63.2 |
| sg13g2_sdfbbp_1 | 100 | 900 | 600 | 25 | 512.4 | 591.6 | 79.2 |
| sg13g2_sdfbbp_1 | 200 | 1000 | 800 | 125 | 587.8 | 653.0 | 65.2 |
| sg13g2_sdfbbp_1 | 200 | 1000 | 800 | 25 | 558.3 | 639.8 | 81.5 |
| sg13g2_dlhq_1 | 100 | 900 | 600 | 125 | 542.0 | 604.8 | 62.8 |
| sg13g2_dlhq_1 | 100 | 900 | 600 | 25 | 513.6 | 592.3 | 78.7 |
| sg13g2_dlhq_1 | 200 | 1000 | 800 | 125 | 588.7 | 653.6 | 64.8 |
| sg13g2_dlhq_1 | 200 | 1000 | 800 | 25 | 559.4 | 640.4 | 81.0 |
| sg13g2_dllrq_1 | 100 | 900 | 600 | 125 | 541.7 | 603.3 | 61.6 |
| sg13g2_dllrq_1 | 100 | 900 | 600 | 25 | 513.1 | 590.5 | 77.3 |
| sg13g2_dllrq_1 | 200 | 1000 | 800 | 125 | 588.4 | 652.0 | 63.7 |
| sg13g2_dllrq_1 | 200 | 1000 | 800 | 25 | 559.0 | 638.7 | 79.8 |

The two polarities differ by more than 20 mV at every fixed point and temperature on sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1.

## Model against ngspice

| cell | pin | polarity | slew (ps) | L (um) | Lc (um) | T (C) | peak at T, ngspice / model (mV) | peak at 25 C, ngspice / model (mV) | V_TICN, ngspice / model (mV) | width at T, ngspice / model (ps) | width ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | D | held_low | 100.0 | 900.0 | 600.0 | 125.0 | 542.0 / 540.7 | 513.6 / 513.0 | 28.41 / 27.65 | 177.2 / 178.1 | 0.10 |
| sg13g2_dfrbp_1 | D | held_low | 200.0 | 1000.0 | 800.0 | 125.0 | 588.7 / 585.3 | 559.5 / 557.7 | 29.29 / 27.61 | 222.3 / 224.0 | 0.15 |
| sg13g2_dfrbp_1 | D | held_high | 100.0 | 900.0 | 600.0 | 125.0 | 604.8 / 600.6 | 592.3 / 588.6 | 12.55 / 12.07 | 209.1 / 210.8 | 0.17 |
| sg13g2_dfrbp_1 | D | held_high | 200.0 | 1000.0 | 800.0 | 125.0 | 653.6 / 648.0 | 640.4 / 634.9 | 13.14 / 13.12 | 262.6 / 265.3 | 0.20 |
| sg13g2_dfrbp_2 | D | held_low | 100.0 | 900.0 | 600.0 | 125.0 | 438.7 / 437.5 | 396.6 / 395.2 | 42.11 / 42.29 | 117.5 / 118.6 | 0.23 |
| sg13g2_dfrbp_2 | D | held_low | 200.0 | 1000.0 | 800.0 | 125.0 | 475.7 / 475.0 | 431.2 / 430.0 | 44.54 / 44.96 | 145.2 / 146.0 | 0.15 |
| sg13g2_dfrbp_2 | D | held_high | 100.0 | 900.0 | 600.0 | 125.0 | 518.0 / 517.7 | 495.1 / 494.8 | 22.94 / 22.92 | 132.1 / 132.5 | 0.06 |
| sg13g2_dfrbp_2 | D | held_high | 200.0 | 1000.0 | 800.0 | 125.0 | 561.5 / 559.9 | 537.4 / 536.8 | 24.07 / 23.04 | 163.4 / 164.1 | 0.08 |
| sg13g2_sdfbbp_1 | D | held_low | 100.0 | 900.0 | 600.0 | 125.0 | 541.0 / 539.9 | 512.4 / 512.1 | 28.61 / 27.80 | 177.4 / 178.3 | 0.10 |
| sg13g2_sdfbbp_1 | D | held_low | 200.0 | 1000.0 | 800.0 | 125.0 | 587.8 / 584.6 | 558.3 / 556.9 | 29.47 / 27.73 | 222.5 / 224.3 | 0.16 |
| sg13g2_sdfbbp_1 | D | held_high | 100.0 | 900.0 | 600.0 | 125.0 | 604.2 / 600.2 | 591.6 / 588.1 | 12.57 / 12.07 | 209.2 / 211.0 | 0.17 |
| sg13g2_sdfbbp_1 | D | held_high | 200.0 | 1000.0 | 800.0 | 125.0 | 653.0 / 647.5 | 639.8 / 634.4 | 13.16 / 13.13 | 262.8 / 265.5 | 0.20 |
| sg13g2_dlhq_1 | D | held_low | 100.0 | 900.0 | 600.0 | 125.0 | 542.0 / 540.7 | 513.6 / 513.0 | 28.44 / 27.65 | 177.2 / 178.1 | 0.10 |
| sg13g2_dlhq_1 | D | held_low | 200.0 | 1000.0 | 800.0 | 125.0 | 588.7 / 585.3 | 559.4 / 557.7 | 29.31 / 27.61 | 222.3 / 224.0 | 0.16 |
| sg13g2_dlhq_1 | D | held_high | 100.0 | 900.0 | 600.0 | 125.0 | 604.8 / 600.6 | 592.3 / 588.6 | 12.55 / 12.07 | 209.1 / 210.8 | 0.17 |
| sg13g2_dlhq_1 | D | held_high | 200.0 | 1000.0 | 800.0 | 125.0 | 653.6 / 648.0 | 640.4 / 634.9 | 13.15 / 13.12 | 262.6 / 265.3 | 0.20 |
| sg13g2_dllrq_1 | D | held_low | 100.0 | 900.0 | 600.0 | 125.0 | 541.7 / 540.4 | 513.1 / 512.7 | 28.55 / 27.71 | 177.2 / 178.2 | 0.11 |
| sg13g2_dllrq_1 | D | held_low | 200.0 | 1000.0 | 800.0 | 125.0 | 588.4 / 585.1 | 559.0 / 557.4 | 29.40 / 27.65 | 222.3 / 224.1 | 0.16 |
| sg13g2_dllrq_1 | D | held_high | 100.0 | 900.0 | 600.0 | 125.0 | 603.3 / 599.4 | 590.5 / 587.3 | 12.77 / 12.08 | 209.2 / 211.3 | 0.20 |
| sg13g2_dllrq_1 | D | held_high | 200.0 | 1000.0 | 800.0 | 125.0 | 652.0 / 646.8 | 638.7 / 633.6 | 13.29 / 13.14 | 262.9 / 265.8 | 0.22 |

## Run

Generated by `aglitch validate` in the run `aglitch validate --points fixed --jobs 6`, with the kit's mos_tt section of cornerMOSlv.lib and the kit's SPICE netlist of the cells. ngspice ran 10 store runs and 40 reference runs.
