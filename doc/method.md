# aglitch method notes

aglitch predicts the crosstalk glitch on a Metal3 net that runs from the output of an SG13G2 sequential cell to a pin of another one, beside an aggressor net driven by sg13g2_buf_8. The victim side is heated and the aggressor side stays at 25 °C ambient, which is the reference paper's definition of the thermally induced crosstalk noise, V_TICN = V_xtalk(125 °C) − V_xtalk(25 °C). The reference paper is "Reducing thermally induced interconnect coupling noise in nanometer CMOS technologies" (Islam and Sayil, 2026).

This stage builds the method on its first cells. sg13g2_dfrbp_1 is the victim driver, held low or held high, and its D pin is the receiver. sg13g2_buf_8 is the aggressor, and the D pin of sg13g2_dfrbp_1 at ambient is the aggressor's receiver. The temperatures are 25 °C and 125 °C. What is not built yet stands in signoff/pending.

## Coupled net

Both lines have length L and run side by side over the coupled length Lc, which ends at the receivers. Each line is an uncoupled lead of L − Lc at the driver followed by the coupled section of Lc, each a chain of six π sections. Where Lc = L the lead is left out, so a line has 7 nodes there and 13 otherwise.

- With the victim held low, the aggressor input rises and the glitch is positive.
- With the victim held high, the aggressor input falls and the glitch is negative.
- The victim's state is clocked in through D, never set by a reset.
- Every device of the victim driver and of its receiver takes trise = T − 25 through a heated copy of the kit's cell, NAME_heated, so the ambient stays at 25 °C.

## Wire model

We draw the lines on Metal3 at the kit's minimum width and spacing, over Metal2 as the ground plane. Equations 3 to 5 of the paper give the per-unit-length values, and equation 2 the resistance at temperature, with αR = 3500 ppm/K and T0 = 300 K from the SG13G2 Process Specification. reports/wire.md lists the inputs with their sources and the recomputed Table 2 of the paper.

| quantity | value |
|---|---|
| Cg | 26.77 aF/µm |
| Cc | 77.23 aF/µm |
| R at T0 | 0.440 Ω/µm |
| 1000 µm at 25 °C and 125 °C | 437.2 Ω and 591.2 Ω |

The paper prints nF/m and kΩ/m for its Table 2 where the recomputed values are pF/m and kΩ/mm, so each printed unit is off by a factor of 1000 while the digits agree.

## Characterisation

`aglitch characterise` fills the deck templates under decks/ and runs each in a folder of its own under build/runs/characterise, with the kit's .spiceinit beside the deck and one ngspice thread. The decks load mos_tt from cornerMOSlv.lib at 25 °C ambient and VDD = 1.2 V. Every table spans −0.6·VDD to 1.6·VDD in steps of 60 mV, because a glitch can drive a node past the far rail.

| run | deck | table | runs |
|---|---|---|---|
| held output | held_output.sp | current into Q and its charge, against V(Q) | 2 states × 2 temperatures, two passes each |
| aggressor first stage | aggressor_stage.sp | current into net1, charges at A and net1, against V(A) and V(net1) | 1 |
| aggressor last stage | aggressor_stage.sp | current into X, charges at net1 and X, against V(net1) and V(X) | 1 |
| receiver pin | receiver_pin.sp | current into D and its charge, CLK low and RESET_B high | 1 pin × 2 temperatures |

The currents come from a DC sweep. The charges come from an AC analysis at each bias point at 1 MHz, whose capacitances are integrated over the grid by the trapezoid rule. For a stage the charge at a terminal is integrated along the input at the lowest output voltage and then along the output, which is exact up to the trapezoid error because the MOS charges are state functions. The two stages are built from the kit's own device lines of sg13g2_buf_8, split at net1 by their gate net.

A DC sweep of a flop output has no history, and its bistable loop can settle in the other state. The held-output run therefore has two passes in one folder. The first clocks the state in with a transient and prints every internal node, and the second sweeps Q from .nodeset at those voltages. Each AC point repeats its operating point and must find the swept current again. A run is accepted only when the current into Q at the far rail has the sign of the held state and the current at the held rail is under 1e-4 of it. The share is relative because the output driver leaks about 3 nA at 125 °C.

The whole characterisation of the first cells is 8 runs and takes 7 s on six workers.

## Solver

The solver is our own modified nodal analysis of the coupled net with the tables attached. The aggressor input is an ideal ramp whose 20 to 80 % time is the slew, and net1 of the aggressor is a node of its own.

- Resistors and capacitors are linear. Table currents and charges are nonlinear elements whose derivatives come from the interpolant, so Newton uses an exact Jacobian.
- One-dimensional tables use cubic Hermite pieces with the monotone slopes of Boost.Math's pchip. Two-dimensional tables use bicubic Hermite patches with the same slopes along each axis. A voltage outside a table is an error that names the node and the time.
- Tables between two characterised temperatures are linear in T.
- The start is the DC operating point with capacitors open. Each node carries SPICE's gmin of 1e-12 S to ground.
- The integration is trapezoidal with a fixed step of 0.5 ps for 4000 steps. The first step and the first step after each corner of the ramp are backward Euler, and each corner is a time point of its own.
- Newton stops at |Δv| < 1 µV and a residual under 1 nA, after at most 50 iterations. A step that does not converge ends the point with its node and time named, and nothing is written for it.
- Eigen's dense LU with partial pivoting solves up to 64 unknowns and its sparse LU above. The coupled net has 27.

reports/performance.md times one point at 156 ms on one core, 47 times faster than the same net in ngspice.

## Glitch metrics and tables

The glitch is measured at the victim's receiver pin from the aggressor's edge on. Its peak is the signed departure from the held rail towards the other rail, where its magnitude is largest, so a glitch that runs the wrong way has a negative peak. Its width is the time the departure stays beyond half the peak, with both crossings interpolated between samples. V_TICN is the peak at T less the peak at 25 °C at the same slew, L and Lc.

`aglitch predict` runs every grid point with Lc ≤ L at each characterised temperature, on the grid below. It writes one table for each victim cell, receiver pin and polarity under build/glitch, and one slice of each to reports/glitch_slice.md.

| axis | grid |
|---|---|
| aggressor input slew, 20 to 80 % | 20, 50, 100, 200, 400 ps |
| L | 700, 800, 900, 1000 µm |
| Lc | 300, 400, 500, 600, 700, 800 µm, Lc ≤ L |
| temperature | 25 and 125 °C |

## Validation against ngspice

`aglitch validate` draws 12 points for each cell, pin and polarity with seed 1481 from the continuous ranges of slew, L and Lc. A coordinate within 2 % of a grid value is drawn again, and the first three points lie in the last interval of slew, L and Lc in turn. Each point runs in ngspice at 125 °C and at 25 °C from coupled_net.sp, on the transistor netlists of all three cells and the same RC network. The deck writes the aggressor edge for each polarity itself, and the victim resistors take their temperature through ngspice's own tc1 and dtemp with tnom = 26.85 °C.

A reference run counts only when the victim sits within 1 mV of its held rail before the aggressor moves and ngspice's own extremes agree with the written waveform within 0.1 mV. The worst point of each figure is held to the bounds of the design.

| figure | bound | worst, run `aglitch validate --jobs 6` |
|---|---|---|
| glitch peak | 20 mV | 7.11 mV |
| V_TICN | 15 mV | 1.73 mV |
| width error over max(5 % of the ngspice width, 2 ps) | 1 | 0.258 |
| V_TICN error over 40 % of it, at the largest ngspice V_TICN, held low (32.0 mV) | 1 | 0.007 |
| the same, held high (15.5 mV) | 1 | 0.0003 |

The sign and size of V_TICN are judged at the largest ngspice |V_TICN| of each cell, receiver pin and polarity, with no floor, so a table whose V_TICN has the wrong sign fails even where another table holds the largest value. The largest peak errors are about −7 mV on held-high points with Lc above 700 µm, where the model's glitch is slightly low. reports/accuracy.md lists every point with its error histograms.

## Sign-off and CI

signoff is the project's sign-off. signoff/aglitch.limits.toml holds the kind (models), the kit, the typ corner and the bound of every [[spec]] row, and signoff/aglitch.toml holds the benches and the planted faults. Until the Liberty slice exists, models.no_liberty says that the spec rows judge the model.

| bench | command | rows |
|---|---|---|
| glitch | `aglitch validate` on signoff's header and netlist | peak, V_TICN and width at the worst unseen point, V_TICN sign and size for each polarity |
| edge | `aglitch validate --points fixed` | signed peak at two fixed points inside the tables |
| heating | `aglitch characterise --heating-check` | held-output current at 125 °C by trise against a fixed deck at .temp 125, within 1 % |
| wire | `aglitch wire` | recomputed Table 2 and 1000 µm of Metal3 at 25 and 125 °C, within half a unit of the hand value's last digit |

Each planted fault is a patch under tests/faults that signoff applies to a copy of the project. A copied CMake tree would compile the original sources, so each fault's build configures a fresh tree under a relative path with ccache based at the copy's root, and the test FaultBuild.PatchedSourceChangesTheCopiedBinary shows that a patched source reaches the copy's binary.

| fault | caught by | value with the fault |
|---|---|---|
| Cg and Cc swapped | table2_ground | 52.37 pF/m against 18.34 |
| sign of αR flipped | metal3_resistance_125c | 288.8 Ω against 591.2 |
| temperature fed in kelvin | held_current_125c | 38.6 % against 1 % |
| aggressor edge reversed | fixed_peak_error | 1220 mV against 20 mV |
| victim left unheated | vticn_largest_dfrbp_1_d_held_low | 2.5 against 1 |

The edge fault is caught at fixed points, where ngspice gives held-low and held-high peaks 63 to 81 mV apart (reports/fixed_points.md), so even a fault that swapped the polarities would miss the 20 mV bound. The numbers in this section come from a whole `signoff run signoff/aglitch.toml`, which ended SIGNOFF PASS.

.ci/run installs the packages it uses, checks ngspice 45, sta, yosys, signoff and the kit, builds, runs the unit tests by the README's command, characterises the first cells afresh and runs `signoff run signoff/aglitch.toml` whole. It fails when signoff fails or when signoff/pending holds a row of a spec gate, and it prints signoff/pending and the time of each stage.

A run of .ci/run on a fresh clone with an empty HOME, held to two cores with `taskset -c 0,1`, passed in 11 minutes.

| stage | time |
|---|---|
| packages, tool checks and build | 107 s |
| unit tests | 88 s |
| glitch characterisation | 10 s |
| glitch tables | 38 s |
| `signoff run signoff/aglitch.toml`, with the five faults | 409 s |

## Rules for the parts not built yet

Noise immunity is not built yet. Its rows in signoff/pending carry these rules from the second design review, and the part follows them when it is built.

- Only a flop's active reset is written immune by function. An active reset of sg13g2_dllrq_1 with its gate open gets a curve and playback, since a 40 ps release already upsets Q.
- A curve is the lowest over both stored values and both clock or gate levels that its row allows. Playback runs 5 % below the curve in every state and 5 % above it in the worst one.
- Immunity characterisation and playback run with trise = 100 on the cell under test, and the Liberty curves are written at 125 °C.
- Once all five victim cells are built, CI characterises each of them for the glitch bench. The bench already fails when a configured cell has no tables.
