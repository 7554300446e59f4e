# Hot-corner verdict

We judge every point of the glitch tables against the noise immunity curves of the receiver, sg13g2_dfrbp_1. At each point the glitch predicted at the receiver pin at 25 C, its peak and its width at half height, is compared with the curve of that pin and held level at 25 C, and the glitch at 125 C with the curve at 125 C. The victim side is heated as in the glitch tables. A peak above the curve's height at the glitch's width upsets the receiver. Between the curve's widths the height is linear in width, as in the playback of the curves. The peak of a glitch table is the departure from the held rail towards the other rail, and a curve of a pin held low or high gives the height of a rising or falling glitch, so both are compared as magnitudes.

| class | meaning |
|---|---|
| safe | below the curve at both temperatures |
| hot only | below at 25 C and above at 125 C, the failure that V_TICN describes |
| both | above the curve at both temperatures |
| cold only | above at 25 C and below at 125 C, counted as a class of its own |
| immune | the pin and held level are written immune in both noise immunity files |

A glitch narrower than a curve's first width is below it at any height, since no full-rail glitch that narrow upsets the receiver. A glitch wider than a curve's last width is not judged and takes no class, since the curve falls with width and its last height would be optimistic there. Such points are counted apart.

A point is marginal where its peak lies within the band of the curve at either temperature, above or below it. The band is the bisection bracket of the curve heights, 6.0 mV (0.5 % of VDD), plus the magnitude of the worst peak error of the point's victim cell, receiver pin and polarity in the committed accuracy report, "Glitch accuracy against ngspice". A marginal point keeps its class and is also counted as marginal.

The curve of the D pin is the one the noise immunity file holds. Its bisection counts an upset in any alignment of the capturing edge and either stored value, so it is already the lowest over them.

## Counts

Each victim cell, receiver pin and polarity has 115 points, every slew, L and Lc <= L of the grid.

| cell | pin | polarity | band (mV) | safe | hot only | hot only outside the band | both | cold only | immune | marginal | wider than the curve |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | D | held_low | 10.60 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_1 | D | held_high | 13.05 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_1 | CLK | held_low | 11.69 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_1 | CLK | held_high | 15.59 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_1 | RESET_B | held_low | 7.28 | 0 | 0 | 0 | 0 | 0 | 115 | 0 | 0 |
| sg13g2_dfrbp_1 | RESET_B | held_high | 6.55 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_2 | D | held_low | 7.75 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_2 | D | held_high | 6.66 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_2 | CLK | held_low | 7.88 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_2 | CLK | held_high | 7.95 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dfrbp_2 | RESET_B | held_low | 7.73 | 0 | 0 | 0 | 0 | 0 | 115 | 0 | 0 |
| sg13g2_dfrbp_2 | RESET_B | held_high | 6.71 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_sdfbbp_1 | D | held_low | 7.34 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_sdfbbp_1 | D | held_high | 12.56 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_sdfbbp_1 | CLK | held_low | 7.00 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_sdfbbp_1 | CLK | held_high | 21.02 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_sdfbbp_1 | RESET_B | held_low | 7.67 | 0 | 0 | 0 | 0 | 0 | 115 | 0 | 0 |
| sg13g2_sdfbbp_1 | RESET_B | held_high | 6.54 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dlhq_1 | D | held_low | 8.77 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dlhq_1 | D | held_high | 11.66 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dlhq_1 | CLK | held_low | 13.30 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dlhq_1 | CLK | held_high | 16.72 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dlhq_1 | RESET_B | held_low | 7.63 | 0 | 0 | 0 | 0 | 0 | 115 | 0 | 0 |
| sg13g2_dlhq_1 | RESET_B | held_high | 6.74 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dllrq_1 | D | held_low | 10.05 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dllrq_1 | D | held_high | 12.44 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dllrq_1 | CLK | held_low | 11.58 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dllrq_1 | CLK | held_high | 19.11 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sg13g2_dllrq_1 | RESET_B | held_low | 7.42 | 0 | 0 | 0 | 0 | 0 | 115 | 0 | 0 |
| sg13g2_dllrq_1 | RESET_B | held_high | 6.68 | 115 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Over all tables there are 0 hot-only points, 0 of them outside the band, 0 cold-only points and 0 points wider than a curve.

## Hot-only points by receiver pin and polarity

- D held low has no hot-only point outside the band anywhere in the tables' ranges, slew 20 to 400 ps, L 700 to 1000 um and Lc 300 um to L, on all 5 victim cells.
- D held high has no hot-only point outside the band anywhere in the tables' ranges, slew 20 to 400 ps, L 700 to 1000 um and Lc 300 um to L, on all 5 victim cells.
- CLK held low has no hot-only point outside the band anywhere in the tables' ranges, slew 20 to 400 ps, L 700 to 1000 um and Lc 300 um to L, on all 5 victim cells.
- CLK held high has no hot-only point outside the band anywhere in the tables' ranges, slew 20 to 400 ps, L 700 to 1000 um and Lc 300 um to L, on all 5 victim cells.
- RESET_B held low is written immune in both noise immunity files (immune by function: a flop's clear held active holds Q, and a short release changes no state while the clock is still), so it has no hot-only point anywhere in the tables' ranges.
- RESET_B held high has no hot-only point outside the band anywhere in the tables' ranges, slew 20 to 400 ps, L 700 to 1000 um and Lc 300 um to L, on all 5 victim cells.

## Nearest approach to each curve

For each receiver pin and polarity with a curve, the judged point whose peak lies nearest below each curve, with the margin that its peak would have to rise to reach it. A point above a curve has a negative margin.

| pin | polarity | curve | cell | slew (ps) | L (um) | Lc (um) | peak (mV) | width (ps) | curve there (mV) | margin (mV) | band (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| D | held_low | 25 C | sg13g2_dfrbp_1 | 20 | 800 | 800 | 622.2 | 187.0 | 849.2 | 227.1 | 10.60 |
| D | held_low | 125 C | sg13g2_dfrbp_1 | 20 | 800 | 800 | 647.2 | 207.6 | 818.0 | 170.8 | 10.60 |
| D | held_high | 25 C | sg13g2_dfrbp_1 | 20 | 800 | 800 | 701.6 | 233.0 | 817.7 | 116.0 | 13.05 |
| D | held_high | 125 C | sg13g2_dfrbp_1 | 20 | 800 | 800 | 712.8 | 244.1 | 777.4 | 64.6 | 13.05 |
| CLK | held_low | 25 C | sg13g2_dfrbp_1 | 20 | 800 | 800 | 606.1 | 189.9 | 756.8 | 150.7 | 11.69 |
| CLK | held_low | 125 C | sg13g2_dfrbp_1 | 20 | 800 | 800 | 628.8 | 211.6 | 719.6 | 90.8 | 11.69 |
| CLK | held_high | 25 C | sg13g2_dfrbp_1 | 20 | 800 | 800 | 681.0 | 238.8 | 769.3 | 88.4 | 15.59 |
| CLK | held_high | 125 C | sg13g2_dfrbp_1 | 20 | 800 | 800 | 692.2 | 250.2 | 732.1 | 39.9 | 15.59 |
| RESET_B | held_high | 25 C | sg13g2_dfrbp_1 | 20 | 800 | 800 | 686.9 | 234.2 | 780.2 | 93.3 | 6.55 |
| RESET_B | held_high | 125 C | sg13g2_dfrbp_1 | 20 | 800 | 800 | 697.3 | 245.7 | 746.7 | 49.4 | 6.55 |

## Largest coupled length safe at 125 C

For each L and slew, the largest Lc on the grid whose point, and every shorter Lc of the same L and slew, lies below the 125 C curve. An entry is one length where it holds for every slew, and otherwise a length for each slew, 20/50/100/200/400 ps in turn. "none" means that the shortest Lc, 300 um, is already above the curve. A star marks an Lc whose point lies within the band of the 125 C curve. A point wider than the curve ends the run as an upset would, since it is not judged. Lc never exceeds L, so the largest possible entry is the smaller of L and 800 um.

### D held_low

Largest safe Lc in um.

| cell | L 700 um | L 800 um | L 900 um | L 1000 um |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 700 | 800 | 800 | 800 |
| sg13g2_dfrbp_2 | 700 | 800 | 800 | 800 |
| sg13g2_sdfbbp_1 | 700 | 800 | 800 | 800 |
| sg13g2_dlhq_1 | 700 | 800 | 800 | 800 |
| sg13g2_dllrq_1 | 700 | 800 | 800 | 800 |

### D held_high

Largest safe Lc in um.

| cell | L 700 um | L 800 um | L 900 um | L 1000 um |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 700 | 800 | 800 | 800 |
| sg13g2_dfrbp_2 | 700 | 800 | 800 | 800 |
| sg13g2_sdfbbp_1 | 700 | 800 | 800 | 800 |
| sg13g2_dlhq_1 | 700 | 800 | 800 | 800 |
| sg13g2_dllrq_1 | 700 | 800 | 800 | 800 |

### CLK held_low

Largest safe Lc in um.

| cell | L 700 um | L 800 um | L 900 um | L 1000 um |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 700 | 800 | 800 | 800 |
| sg13g2_dfrbp_2 | 700 | 800 | 800 | 800 |
| sg13g2_sdfbbp_1 | 700 | 800 | 800 | 800 |
| sg13g2_dlhq_1 | 700 | 800 | 800 | 800 |
| sg13g2_dllrq_1 | 700 | 800 | 800 | 800 |

### CLK held_high

Largest safe Lc in um.

| cell | L 700 um | L 800 um | L 900 um | L 1000 um |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 700 | 800 | 800 | 800 |
| sg13g2_dfrbp_2 | 700 | 800 | 800 | 800 |
| sg13g2_sdfbbp_1 | 700 | 800 | 800 | 800 |
| sg13g2_dlhq_1 | 700 | 800 | 800 | 800 |
| sg13g2_dllrq_1 | 700 | 800 | 800 | 800 |

### RESET_B held_low

Immune, so every Lc up to L is safe.

### RESET_B held_high

Largest safe Lc in um.

| cell | L 700 um | L 800 um | L 900 um | L 1000 um |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 700 | 800 | 800 | 800 |
| sg13g2_dfrbp_2 | 700 | 800 | 800 | 800 |
| sg13g2_sdfbbp_1 | 700 | 800 | 800 | 800 |
| sg13g2_dlhq_1 | 700 | 800 | 800 | 800 |
| sg13g2_dllrq_1 | 700 | 800 | 800 | 800 |

## Run

Generated by `aglitch verdict` in the run `aglitch verdict` at commit a607171 with uncommitted changes, from the glitch tables under build/glitch, the noise immunity files under liberty/immunity and reports/accuracy.md.
