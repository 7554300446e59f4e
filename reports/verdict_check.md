# Verdict against ngspice

Each point of config/verdict_points.toml is judged afresh from the glitch tables and the noise immunity curves of sg13g2_dfrbp_1, and then run in ngspice at 25 C and at 125 C. The deck holds the victim cell, the coupled Metal3 net, the aggressor's sg13g2_buf_8 and the receiver sg13g2_dfrbp_1, as the glitch reference deck does. At 125 C the victim and the receiver are heated by trise = 100 and the victim's wire by the resistors' dtemp, and the aggressor side stays at 25 C.

The receiver runs in the states of its noise immunity row that set the lowest height of the curve, as [verdict_check.states] lists them, each prepared before the event by the victim's own levels and the receiver's clock, data or reset. A store run of each such history runs it at 25 C to just before the event and prints every node voltage. Each point's deck then starts from the operating point at that state, with every source held at its level at the event, and the aggressor's edge starts 200 ps after time 0. A data pin's capturing edge follows the end of the glitch at half height by the alignment of its state, as the immunity decks place it. A point upsets at a temperature where any of its states upsets, by the rule of the curves: Q leaves its rail by more than 10 % of VDD in the window, or lies on the far side of VDD/2 2 ns after the glitch or the capturing edge. A point disagrees where ngspice's upset at either temperature differs from the verdict's place above or below the curve.

## Result

| points | above the curve at 25 C | upset at 25 C | above the curve at 125 C | upset at 125 C | disagreements |
|---|---|---|---|---|---|
| 25 | 0 | 0 | 0 | 0 | 0 |

No point of the list lies above a curve, so this run shows that the receiver holds where the verdict calls a point safe, and cannot show that it upsets where the verdict puts a glitch above the curve.

## Points

Peaks are in mV at the receiving pin, the predicted one from the glitch tables and ngspice's the largest over the states. Curve heights are at the predicted width.

| # | group | slew (ps) | L (um) | Lc (um) | class | marginal | predicted 25 C | curve 25 C | ngspice 25 C | upset 25 C | predicted 125 C | curve 125 C | ngspice 125 C | upset 125 C | agreement |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_dfrbp_1 D held_low | 20 | 800 | 800 | safe | no | 622.2 | 849.2 | 628.4 | held | 647.2 | 818.0 | 653.8 | held | agrees |
| 2 | sg13g2_dlhq_1 D held_low | 20 | 800 | 800 | safe | no | 622.2 | 849.2 | 628.4 | held | 647.2 | 818.0 | 653.8 | held | agrees |
| 3 | sg13g2_dllrq_1 D held_low | 20 | 800 | 800 | safe | no | 621.7 | 849.1 | 627.8 | held | 646.8 | 817.9 | 653.3 | held | agrees |
| 4 | sg13g2_sdfbbp_1 D held_low | 20 | 800 | 800 | safe | no | 621.0 | 848.9 | 626.8 | held | 646.1 | 817.7 | 652.4 | held | agrees |
| 5 | sg13g2_dfrbp_2 D held_low | 20 | 1000 | 800 | safe | no | 444.7 | 958.2 | 445.8 | held | 488.1 | 929.9 | 489.1 | held | agrees |
| 6 | sg13g2_dfrbp_1 D held_high | 20 | 800 | 800 | safe | no | 701.6 | 817.7 | 708.3 | held | 712.8 | 777.4 | 718.9 | held | agrees |
| 7 | sg13g2_dlhq_1 D held_high | 20 | 800 | 800 | safe | no | 701.6 | 817.7 | 708.3 | held | 712.8 | 777.4 | 718.9 | held | agrees |
| 8 | sg13g2_sdfbbp_1 D held_high | 20 | 800 | 800 | safe | no | 701.0 | 817.4 | 707.5 | held | 712.1 | 777.3 | 718.1 | held | agrees |
| 9 | sg13g2_dllrq_1 D held_high | 20 | 800 | 800 | safe | no | 699.9 | 817.0 | 706.0 | held | 711.0 | 777.1 | 716.8 | held | agrees |
| 10 | sg13g2_dfrbp_2 D held_high | 20 | 800 | 800 | safe | no | 596.4 | 963.0 | 600.7 | held | 615.4 | 921.9 | 620.7 | held | agrees |
| 11 | sg13g2_dfrbp_1 CLK held_low | 20 | 800 | 800 | safe | no | 606.1 | 756.8 | 616.0 | held | 628.8 | 719.6 | 640.0 | held | agrees |
| 12 | sg13g2_dlhq_1 CLK held_low | 20 | 800 | 800 | safe | no | 606.1 | 756.8 | 615.9 | held | 628.8 | 719.6 | 639.9 | held | agrees |
| 13 | sg13g2_dllrq_1 CLK held_low | 20 | 800 | 800 | safe | no | 605.8 | 756.8 | 615.4 | held | 628.5 | 719.6 | 639.4 | held | agrees |
| 14 | sg13g2_sdfbbp_1 CLK held_low | 20 | 800 | 800 | safe | no | 605.1 | 756.7 | 614.4 | held | 627.9 | 719.5 | 638.7 | held | agrees |
| 15 | sg13g2_dfrbp_2 CLK held_low | 20 | 800 | 800 | safe | no | 474.8 | 874.2 | 475.4 | held | 515.5 | 827.6 | 516.0 | held | agrees |
| 16 | sg13g2_dfrbp_1 CLK held_high | 20 | 800 | 800 | safe | no | 681.0 | 769.3 | 695.1 | held | 692.2 | 732.1 | 704.6 | held | agrees |
| 17 | sg13g2_dlhq_1 CLK held_high | 20 | 800 | 800 | safe | no | 681.0 | 769.3 | 695.1 | held | 692.2 | 732.1 | 704.6 | held | agrees |
| 18 | sg13g2_sdfbbp_1 CLK held_high | 20 | 800 | 800 | safe | no | 680.3 | 769.2 | 694.3 | held | 691.6 | 732.0 | 703.8 | held | agrees |
| 19 | sg13g2_dllrq_1 CLK held_high | 20 | 800 | 800 | safe | no | 679.3 | 768.9 | 693.0 | held | 690.5 | 731.7 | 702.7 | held | agrees |
| 20 | sg13g2_dfrbp_2 CLK held_high | 20 | 1000 | 800 | safe | no | 541.3 | 920.3 | 542.2 | held | 561.0 | 864.7 | 564.5 | held | agrees |
| 21 | sg13g2_dfrbp_1 RESET_B held_high | 20 | 800 | 800 | safe | no | 686.9 | 780.2 | 686.5 | held | 697.3 | 746.7 | 696.1 | held | agrees |
| 22 | sg13g2_dlhq_1 RESET_B held_high | 20 | 800 | 800 | safe | no | 686.9 | 780.2 | 686.5 | held | 697.3 | 746.7 | 696.0 | held | agrees |
| 23 | sg13g2_sdfbbp_1 RESET_B held_high | 20 | 800 | 800 | safe | no | 686.3 | 780.0 | 685.7 | held | 696.6 | 746.4 | 695.3 | held | agrees |
| 24 | sg13g2_dllrq_1 RESET_B held_high | 20 | 800 | 800 | safe | no | 685.3 | 779.6 | 684.4 | held | 695.6 | 746.1 | 694.0 | held | agrees |
| 25 | sg13g2_dfrbp_2 RESET_B held_high | 20 | 800 | 800 | safe | no | 583.4 | 926.6 | 584.0 | held | 602.5 | 896.7 | 602.4 | held | agrees |

## States

The states of the receiver that upset at each temperature, and ngspice's width at half height in ps.

| # | states run | upset at 25 C | width 25 C | upset at 125 C | width 125 C |
|---|---|---|---|---|---|
| 1 | q_high_end_0, q_low_end_0 | none | 184.8 | none | 205.0 |
| 2 | q_high_end_0, q_low_end_0 | none | 184.8 | none | 205.0 |
| 3 | q_high_end_0, q_low_end_0 | none | 184.8 | none | 204.9 |
| 4 | q_high_end_0, q_low_end_0 | none | 185.1 | none | 205.2 |
| 5 | q_high_end_0, q_low_end_0 | none | 129.1 | none | 143.3 |
| 6 | q_low_end_0, q_high_end_0 | none | 230.4 | none | 241.4 |
| 7 | q_low_end_0, q_high_end_0 | none | 230.4 | none | 241.4 |
| 8 | q_low_end_0, q_high_end_0 | none | 230.6 | none | 241.6 |
| 9 | q_low_end_0, q_high_end_0 | none | 230.6 | none | 241.5 |
| 10 | q_low_end_0, q_high_end_0 | none | 136.9 | none | 144.1 |
| 11 | q_high | none | 186.7 | none | 207.6 |
| 12 | q_high | none | 186.7 | none | 207.6 |
| 13 | q_high | none | 186.7 | none | 207.6 |
| 14 | q_high | none | 186.9 | none | 207.8 |
| 15 | q_high | none | 116.5 | none | 128.8 |
| 16 | q_low | none | 233.4 | none | 245.3 |
| 17 | q_low | none | 233.4 | none | 245.3 |
| 18 | q_low | none | 233.6 | none | 245.5 |
| 19 | q_low | none | 233.6 | none | 245.4 |
| 20 | q_low | none | 153.8 | none | 163.5 |
| 21 | clock_low | none | 234.6 | none | 246.4 |
| 22 | clock_low | none | 234.6 | none | 246.4 |
| 23 | clock_low | none | 234.8 | none | 246.5 |
| 24 | clock_low | none | 234.8 | none | 246.5 |
| 25 | clock_low | none | 139.5 | none | 147.2 |

## Disagreements

None.

## Run

Generated by `aglitch verdict --check --jobs 6` at commit 44d4dc3, with the kit's mos_tt section of cornerMOSlv.lib and the kit's SPICE netlist of the cells. 35 store runs and 70 check runs of ngspice took 33.2 s.
