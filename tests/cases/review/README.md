# Noise immunity review probes

These decks check three points raised in review against the noise immunity plan in the architecture note, section "Noise immunity". Each deck holds one SG13G2 cell from the kit's netlist in a stored state, applies one glitch to one pin and measures Q. The numbers below come from our own ngspice 45 runs at the tt corner, VDD 1.2 V and 25 °C ambient.

## Set-up

- The cell's state is set with its own inputs. The flop gets a clock edge with the wanted D, the latch gets D while its gate is open, and RESET_B is then asserted where the case needs it.
- The glitch starts at 2 ns from the pin's held level. It is a trapezoid with 10 ps edges and its width is taken at half height.
- A run is an upset when Q leaves its rail by more than 10 % of VDD between the glitch start and 2 ns after the glitch ends, or when Q sits on the other side of VDD/2 at that time.
- Q is unloaded and every input is an ideal source.
- Heating uses copies of the kit's subcircuits, named `NAME_heated`, that probe.py writes from the kit's netlist into each scratch folder. Every device of a copy takes `trise`, so a deck parameter `trise=100` gives 125 °C devices at 25 °C ambient. With `trise=0` the copy gives the same numbers as the kit's own cell.

| deck | cell and held state | glitch |
|---|---|---|
| `reset_release_dllrq_1.sp` | sg13g2_dllrq_1, GATE_N low (open), D high, RESET_B low, Q low | RESET_B rises |
| `reset_release_dfrbp_1.sp` | sg13g2_dfrbp_1, CLK low, D high, RESET_B low, Q low | RESET_B rises |
| `clock_glitch_dfrbp_1.sp` | sg13g2_dfrbp_1, CLK low, RESET_B high, Q at `stored`, D opposite | CLK rises |

## Running

We set `PDK_ROOT` and `PDK=ihp-sg13g2` and run `python3 probe.py all`. The script copies each deck with its parameters set into a scratch folder beside the kit's `.spiceinit` and keeps two ngspice processes at most. The full set takes about three minutes. `python3 probe.py clock --clock-widths 100,150,200 --bracket-mv 0.1` repeats the height search with a finer bracket than the design's 0.5 % of VDD.

A single deck runs with `ngspice -b deck.sp` once the kit's `.spiceinit` from `$PDK_ROOT/$PDK/libs.tech/ngspice` is copied into this folder. That copy is ignored by git. The `.param` lines for `width`, `height`, `trise` and `stored` select the run.

## Reset release with the latch open

The architecture note treats a reset held active as immune by function. On the open latch this does not hold. D already reaches the storage node through the open gate, and RESET_B only gates the output NAND, so a release of about 40 ps drives Q towards D. The cell is back in reset after the glitch, so the upset is a pulse on Q and not a stored flip. The flop with CLK low shows no upset at any width, since its slave stays closed.

| cell | trise | width ps | Q excursion V | Q 2 ns after | upset |
|---|---|---|---|---|---|
| dllrq_1 | 0 | 20 | 0.043 | 0.000 | no |
| dllrq_1 | 0 | 50 | 0.507 | 0.000 | yes |
| dllrq_1 | 0 | 100 to 2000 | 1.293 to 1.294 | 0.000 | yes |
| dllrq_1 | 100 | 20 | 0.047 | 0.000 | no |
| dllrq_1 | 100 | 50 | 0.373 | 0.000 | yes |
| dllrq_1 | 100 | 100 to 2000 | 1.278 | 0.000 | yes |
| dfrbp_1 | 0 and 100 | 20 to 2000 | 0.001 | 0.000 | no |

The narrowest full-rail release that upsets the latch lies between 38.8 and 39.7 ps at 25 °C and between 40.6 and 41.6 ps heated. The excursion above VDD is Q's overshoot with no load.

## Clock glitch in the two stored states

"D opposite to Q" covers two states, and they differ. Q high with D low is the weaker state at every width we tried. At 100 ps the other state cannot be upset by any height up to VDD, because 100 ps lies below its narrowest upsetting width.

| Q held | D | trise | narrowest full-rail width ps |
|---|---|---|---|
| low | high | 0 | 101.6 to 102.3 |
| low | high | 100 | 100.0 to 100.8 |
| high | low | 0 | 60.2 to 60.9 |
| high | low | 100 | 64.8 to 65.6 |

The table gives the lowest upsetting height, the upper end of a bracket under 0.1 mV. Every threshold is set by the 10 % excursion rule, with Q recovering afterwards.

| width ps | trise | Q low, D high, V | Q high, D low, V | difference mV |
|---|---|---|---|---|
| 100 | 0 | no upset at 1.2 | 0.9261 | |
| 100 | 100 | no upset at 1.2 | 0.9248 | |
| 150 | 0 | 0.9036 | 0.8082 | 95 |
| 150 | 100 | 0.8787 | 0.7893 | 89 |
| 200 | 0 | 0.8064 | 0.7489 | 58 |
| 200 | 100 | 0.7802 | 0.7282 | 52 |

The curve for the CLK pin held low therefore needs both states, with the lower height taken at each width.

## Effect of heating on the weaker state

For Q high with D low, heating moves the threshold as follows.

| width ps | trise 0, V | trise 100, V | shift mV |
|---|---|---|---|
| 100 | 0.9261 | 0.9248 | −1.3 |
| 150 | 0.8082 | 0.7893 | −19 |
| 200 | 0.7489 | 0.7282 | −21 |

Heating lowers the threshold at 150 and 200 ps but raises the narrowest full-rail width from 60.5 to 65.2 ps. The two curves therefore come together near 100 ps, where the shift of 1.3 mV is below the design's 6 mV bracket. At the design's bracket both corners give the same interval there, 0.9234 to 0.9281 V. A run at 100 ps with a 0.5 ps step limit instead of 2 ps moved both thresholds by 0.1 mV at most.
