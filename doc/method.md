# aglitch method notes

aglitch predicts the crosstalk glitch on a Metal3 net that runs from the output of an SG13G2 sequential cell to a pin of another one, beside an aggressor net driven by sg13g2_buf_8. The victim side is heated and the aggressor side stays at 25 °C ambient, which is the reference paper's definition of the thermally induced crosstalk noise, V_TICN = V_xtalk(125 °C) − V_xtalk(25 °C). The reference paper is "Reducing thermally induced interconnect coupling noise in nanometer CMOS technologies" (Islam and Sayil, 2026).

The glitch tables cover five victim cells, three receiver pins and five temperatures. The victims are sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1, each held low and held high. The receiver is sg13g2_dfrbp_1, whose D, CLK or RESET_B pin ends the victim net. sg13g2_buf_8 is the aggressor, and the D pin of sg13g2_dfrbp_1 at ambient is the aggressor's receiver. The temperatures are 25, 50, 75, 100 and 125 °C. The same cells get noise immunity curves for their data, clock, clear and preset pins at 25 and 125 °C, played back in ngspice. What is not built yet stands in signoff/pending.

## Coupled net

Both lines have length L and run side by side over the coupled length Lc, which ends at the receivers. Each line is an uncoupled lead of L − Lc at the driver followed by the coupled section of Lc, each a chain of six π sections. Where Lc = L the lead is left out, so a line has 7 nodes there and 13 otherwise.

- With the victim held low, the aggressor input rises and the glitch is positive.
- With the victim held high, the aggressor input falls and the glitch is negative.
- Every device of the victim driver and of its receiver takes trise = T − 25 through a heated copy of the kit's cell, NAME_heated, so the ambient stays at 25 °C.

The victim's state is clocked in through its data pin and never set by a reset or set pin. Its clock or gate pulses once from its idle level to the other and back, while every other input holds its inactive level. config/aglitch.toml gives the role of every pin in [victim_state], and a port without a role stops the step before any run.

| victim | storage | state set by | inputs held |
|---|---|---|---|
| sg13g2_dfrbp_1, sg13g2_dfrbp_2 | rising-edge flop | CLK pulses high | RESET_B high |
| sg13g2_sdfbbp_1 | rising-edge scan flop | CLK pulses high | RESET_B and SET_B high, SCE and SCD low |
| sg13g2_dlhq_1 | latch | GATE rises to open and falls to close | none |
| sg13g2_dllrq_1 | latch | GATE_N falls to open and rises to close | RESET_B high |

The receiver stores Q equal to its D, so that a glitch across the clock threshold captures the value already stored and the receiver's pin charge belongs to one state throughout.

| receiving pin | other inputs | stored Q |
|---|---|---|
| D | CLK low, RESET_B high | the victim's held level |
| CLK | D low, RESET_B high | low |
| RESET_B | D low, CLK low | low |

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
| held output | held_output.sp | current into Q and its charge, against V(Q) | 5 cells × 2 states × 5 temperatures, two passes each |
| aggressor first stage | aggressor_stage.sp | current into net1, charges at A and net1, against V(A) and V(net1) | 1 for each of sg13g2_buf_4, _8 and _16 |
| aggressor last stage | aggressor_stage.sp | current into X, charges at net1 and X, against V(net1) and V(X) | 1 for each of sg13g2_buf_4, _8 and _16 |
| receiver pin | receiver_pin.sp | current into the pin and its charge, other inputs at the receiver's state | 3 pins × 5 temperatures, three passes each |

The currents come from a DC sweep. The charges come from an AC analysis at each bias point at 1 MHz, whose capacitances are integrated over the grid by the trapezoid rule. For a stage the charge at a terminal is integrated along the input at the lowest output voltage and then along the output, which is exact up to the trapezoid error because the MOS charges are state functions. The two stages are built from the kit's own device lines of each buffer, split at net1 by their gate net. sg13g2_buf_8 is the aggressor of the glitch tables ([cells] aggressor), and sg13g2_buf_4 and sg13g2_buf_16 serve the study alone ([cells] aggressors). Adding them left every earlier table of build/characterise and all 30 glitch tables the same to the byte.

A DC sweep of a flop or latch output has no history, and its bistable loop can settle in the other state. The held-output run therefore has two passes in one folder. The first clocks the state in with a transient and prints every internal node, and the second sweeps Q from .nodeset at those voltages. Each AC point repeats its operating point and must find the swept current again. A run is accepted only when the current into Q at the far rail has the sign of the held state and the current at the held rail is under 1e-4 of it. The share is relative because the output driver leaks about 3 nA at 125 °C. Every victim holds both states at all five temperatures, with the held rail at 1.1e-5 of the far rail at worst.

The receiver-pin run needs three passes, because its state was lost at first for numerical reasons.

- Pass 1 stores Q = D = low by one pulse of the clock, also where the clock is the swept pin, and then moves the swept pin to the first voltage of the sweep.
- Pass 2 sweeps the pin in steps of 6 mV, a tenth of the grid step, and prints a row at each grid voltage. At the grid step of 60 mV the solver jumped to Q = 1 at D = 0.6 V.
- Pass 3 runs the AC analysis at each grid voltage from .nodeset on the nodes that the sweep left in place.

A receiver table is accepted only when Q and Q_N end pass 1 at a rail, stay within 10 % of VDD of it through passes 2 and 3, and each operating point finds the swept current again. In a separate probe the D-pin tables with Q = 1 and with Q = 0 were the same to the last digit, and the CLK-pin tables with D = Q = 1 and D = Q = 0 differed by less than 3e-6 of their largest values, so one table for each pin and temperature serves both polarities.

The whole characterisation is 151 runs for 71 tables. Before the study's two buffers it was 147 runs for 67 tables, and it took 38 s on two cores (`taskset -c 5,6 aglitch characterise --jobs 2`). The two buffers add about 10 s on two cores beside other work.

## Solver

The solver is our own modified nodal analysis of the coupled net with the tables attached. The aggressor input is an ideal ramp whose 20 to 80 % time is the slew, and net1 of the aggressor is a node of its own.

- Resistors and capacitors are linear. Table currents and charges are nonlinear elements whose derivatives come from the interpolant, so Newton uses an exact Jacobian.
- One-dimensional tables use cubic Hermite pieces with the monotone slopes of Boost.Math's pchip. Two-dimensional tables use bicubic Hermite patches with the same slopes along each axis. A voltage outside a table is an error that names the node and the time.
- Tables between two characterised temperatures are linear in T.
- The start is the DC operating point with capacitors open. Each node carries SPICE's gmin of 1e-12 S to ground.
- The integration is trapezoidal with a fixed step of 0.5 ps for 3000 steps, 1.5 ns from the start. The latest half-peak crossing of any point of the tables lies well before 1 ns, and the 30 tables of 2000, 2500, 3000 and 4000 steps are equal to the last digit, so the run stops at 1.5 ns. A glitch that had not fallen back below half its peak by the end would fail its point. The first step and the first step after each corner of the ramp are backward Euler, and each corner is a time point of its own.
- Newton stops at |Δv| < 1 µV and a residual under 1 nA, after at most 50 iterations. A step that does not converge ends the point with its node and time named, and nothing is written for it.
- The unknowns are numbered along the lines, net1 first and then the aggressor and victim node of each position side by side, so the matrix is a band two nodes wide.
- G and C of the RC network are stamped once for each point, and their sum for a pair of integration weights is formed again only when the weights change at a breakpoint.
- Only five unknowns carry tables (net1, both drivers and both receivers). The linear interior is eliminated once for each pair of weights, and each Newton iteration factors the 5 by 5 Schur complement with partial pivoting. The DC operating point factors the whole band by LU with partial pivoting. A zero or non-finite pivot stops the point with its node and time named.
- Newton starts each step from the quadratic through the last three solutions since the last breakpoint, and from the last solution where that guess leaves a table.
- The step loop allocates nothing.

reports/performance.md times one point at 4.38 ms on one core, against 62.4 ms before this design and 2.54 s for one ngspice run of the same net, so the solver was 580 times faster than ngspice. Since the reference decks start from a stored state, one ngspice run of the benchmark's point takes 1.24 s, and in the same benchmark run of acbf7b6 the solver took 7.33 ms a point, 169 times less. The goal of 1000 times is not met, and it stands in signoff/pending as plan:solver:speed_ratio. The whole table set of 17,250 points took 20 s on four cores (`aglitch predict --jobs 4`). The peaks and widths at the fixed points are the same as before to 0.1 µV and 0.1 fs.

## Glitch metrics and tables

The glitch is measured at the victim's receiver pin from the aggressor's edge on. Its peak is the signed departure from the held rail towards the other rail, where its magnitude is largest, so a glitch that runs the wrong way has a negative peak. Its width is the time the departure stays beyond half the peak, with both crossings interpolated between samples. V_TICN is the peak at T less the peak at 25 °C at the same slew, L and Lc.

`aglitch predict` runs every grid point with Lc ≤ L at each characterised temperature, on the grid below. It writes 30 tables, one for each victim cell, receiver pin and polarity, under build/glitch, and one slice of each to reports/glitch_slice.md. Tables between two characterised temperatures are linear in T.

| axis | grid |
|---|---|
| aggressor input slew, 20 to 80 % | 20, 50, 100, 200, 400 ps |
| L | 700, 800, 900, 1000 µm |
| Lc | 300, 400, 500, 600, 700, 800 µm, Lc ≤ L |
| temperature | 25, 50, 75, 100, 125 °C |

## Validation against ngspice

`aglitch validate` draws 4 points for each victim cell, receiver pin and polarity with seed 1481, 240 points in all, from the continuous ranges of slew, L, Lc and T. A coordinate within 2 % of a grid value is drawn again, and Lc never exceeds L. The first four points of each group lie in the last interval of slew, L, Lc and T in turn, so every cell reaches the last interval of each axis. Each point runs in ngspice at its T and at 25 °C from coupled_net.sp, on the transistor netlists of all four cells and the same RC network. The deck writes the aggressor edge for each polarity itself, and the victim resistors take their temperature through ngspice's own tc1 and dtemp with tnom = 26.85 °C.

The reference deck sets the victim's state as the held-output deck does, and the receiver's state as the table above gives it. A store run of each victim cell, receiving pin, polarity and aggressor plays this history at 25 °C on the group's first point. For D and RESET_B the receiver's clock pulses from 1600 to 1930 ps, after the victim has settled, and for CLK its reset is low until 130 ps. A held-high victim on 1000 µm reaches 1 mV of its rail only at about 2.0 ns, so the store run goes on to 2.49 ns and prints every node voltage there to 17 digits.

Each point's deck, at its own temperature, then starts from the operating point at that state. Every source holds its level at the event from time 0, and .nodeset sets the nodes inside the four instances and the named nets of the cells from the group's store. The wire's segment nodes are left to the operating point, since their count follows the line. The aggressor's edge starts 200 ps after time 0 (reference_lead_ps), and the run stops 1.5 ns after it. The operating point is the state that a net held for long reaches, which is also the state of the held-output and receiver-pin tables. A reference run counts only when the victim sits within 1 mV of its held rail before the aggressor moves, the receiver's Q sits within 1 mV of its stored level and stays within 10 % of VDD of it through the glitch, and ngspice's own extremes agree with the written waveform within 0.1 mV. An operating point in the wrong state therefore fails the run.

Against the decks that played the whole history before each event, on the same three cores one after the other, the glitch bench's 30 store runs and 240 point runs took 167 s against 245 s, and on two cores 232 s against 313 s. No peak moved by more than 0.01 mV and no V_TICN by more than 0.005 mV, except in sg13g2_sdfbbp_1 RESET_B held low. That victim starts with its output high, and the falling net left the receiver's off stack nodes at −0.15 V at the event, where the operating point puts them at +0.046 V. There the peaks moved by up to 1.46 mV and V_TICN by up to 0.59 mV, and the group's worst peak error went from −1.70 to −1.67 mV and its worst V_TICN error from −0.63 to +1.10 mV. The fixed points moved by at most 0.025 mV.

The reference transient takes at most 5 ps a step. The circuit holds three cells and sg13g2_buf_8, and at 2 ps a run of 4.5 ns took 6.7 s on one core, almost all in the device evaluation of its 2,277 time points, so the 240 runs of the glitch bench came to 27 minutes of one core. With the decks that played the whole history, we ran the 240 decks of one glitch bench again at 2, 5 and 10 ps. Against 2 ps, 5 ps moved no peak by more than 0.84 mV and no V_TICN by more than 0.77 mV, in 3.3 s a run, while 10 ps moved a peak by 3.2 mV and a V_TICN by 2.1 mV. In that run at 5 ps the worst peak error was −15.03 mV against −15.21 mV at 2 ps, and the worst V_TICN error −2.94 mV against −3.19 mV. The reference stops 1.5 ns after its event, which is the window that the solver's 3000 steps give after its own event, and with those decks every figure of reports/accuracy.md came out the same as with a stop 2 ns after the event.

The worst point of each figure is held to the bounds of the design. The bench stops before any run when a configured cell, receiver pin or polarity has no tables.

| figure | bound | worst, run `aglitch validate --jobs 6` | where |
|---|---|---|---|
| glitch peak | 20 mV | −15.02 mV | sg13g2_sdfbbp_1, CLK, held high, 117 °C |
| V_TICN | 15 mV | −2.94 mV | sg13g2_dfrbp_1, CLK, held low, 117 °C |
| width error over max(5 % of the ngspice width, 2 ps) | 1 | 0.510 | sg13g2_sdfbbp_1, CLK, held high, 117 °C |
| V_TICN error over 40 % of the largest ngspice V_TICN of a group | 1 | 0.344 | sg13g2_sdfbbp_1, CLK, held high |

The sign and size of V_TICN are judged at the largest ngspice |V_TICN| of each of the 30 groups, with no floor, so a table whose V_TICN has the wrong sign fails even where another table holds the largest value. reports/accuracy.md gives the worst errors of every group, every point and the per-cell histograms, whose bins are a tenth of each figure's bound.

The model reads low where the glitch at a CLK receiver crosses VDD/2 and the receiver's input stage switches. On CLK held high these errors reach −9 to −15 mV at T, against at most −6 mV elsewhere in those groups. They lie inside the bound, and they are where a better receiver model would help first.

## Noise immunity

`aglitch immunity` finds, for each data, clock, clear and preset pin of the five victim cells, the largest glitch height at each width that leaves Q and the stored state undisturbed. It writes one Liberty file for each cell and temperature under liberty/immunity, with noise_immunity_low and noise_immunity_high groups on a template whose variable is input_noise_width, and the short report reports/immunity.md.

The deck template decks/immunity.sp holds the cell in its state with ideal sources on every input, and decks/immunity_state.sp is one state of a row. Q drives the D pin of an unheated sg13g2_dfrbp_1, as in the glitch tables. Every device of the cell under test takes trise = T − 25 at 25 °C ambient, so the 125 °C curves have trise = 100 and the 25 °C curves none.

- The cell stores its state by one clock or gate pulse from 0.2 to 0.5 ns, and its data pin changes at 0.6 ns where the row asks.
- The glitch leaves the pin's held level at 1.0 ns. It is a trapezoid with 10 ps edges, and its width is taken at half height.
- A run is an upset when Q leaves its rail by more than 10 % of VDD, or sits on the far side of VDD/2 2 ns after the glitch (after the capturing edge for a data row).

### Rows

Each row takes the stimulus and states of the table below. A curve is the lowest height over every state of its row. The states of a row share one deck, except that a data row puts each alignment in a deck of its own, since the edges of other alignments would force small time steps on every copy.

| row | states | upset means |
|---|---|---|
| flop clock held low, rising glitch | Q stored low and high, D opposite | a false capture at the leading edge |
| flop clock held high, falling glitch | Q stored low and high, D changed after the last edge | a false capture at the trailing edge |
| latch gate at its closing level, glitch towards open | Q stored low and high, D opposite | Q follows D |
| clear or preset inactive, glitch towards active | clock or gate at both levels, Q and D at the level the pin would force away | a false clear or preset |
| RESET_B of sg13g2_dllrq_1 held active, GATE_N open | D high, Q held low | Q follows D while the reset is released |
| data held low or high, glitch ending before the capturing edge | a flop's two stored values, or the open latch, at 5 alignments | the wrong value stored |

The capturing edge is the rising CLK of a flop, the falling GATE of sg13g2_dlhq_1 and the rising GATE_N of sg13g2_dllrq_1. A latch is open before it, so Q already follows D, a data row of a latch has one stored value, and its upset is judged on the stored value alone. The five alignments put the capturing edge 0, ¼, ½, ¾ and 1 setup window after the glitch's end at half height. The setup window of each data row and temperature is found first by bisection of a 1 ns full-rail glitch's end, to 1 ps. It reaches back to the earliest end that is stored right.

A latch gate held open is immune by function, and so is a flop's clear or preset held active, since a short release changes no state while the clock is still. The open latch's active RESET_B is not, so it has a row. SCD and SCE of sg13g2_sdfbbp_1 get no curve, with SCE held low in operation, and every file and reports/immunity.md state each such pin and its reason.

### Bisection and width grid

- The height is bisected on [0, VDD] until the bracket is under 0.5 % of VDD (6 mV), after a full-rail run at the width that must upset. The written height is the safe end, floored to 0.1 mV.
- w0 is the narrowest width at which a full-rail glitch upsets some state, bisected geometrically between 10 ps and 2 ns to 0.5 %. A row that no full-rail glitch up to 2 ns upsets is written as immune with that reason.
- The grid widths are w0 × 1, 1.1, 1.25, 1.5, 2, 3, 5 and 10. Each interval is then played back at its middle width, 5 % below and above the interpolated height, and an interval that misses is split there and the new width characterised, at most three times (R9).
- A curve whose middle width still misses after three splits is left out of the file with a comment that says so, and its row stands in signoff/pending by name.
- Before any glitch, one run with no glitch must leave every state undisturbed.

The time step is at most 50 ps, and ngspice takes shorter steps wherever a node moves. We ran the two clock rows of sg13g2_dfrbp_1 at 125 °C once with 10 ps and once with 50 ps. The 50 ps run cost two thirds as much and gave w0 0.3 % wider. Its heights at the same grid factor lay within one 4.7 mV bracket of the 10 ps ones, except at 1.1·w0 of the clock held high, where it read 14 mV higher on the steep part of the curve. Both are far inside the 5 % margins of the playback, which runs with the same step. The test ImmunitySecondRun plays one committed height back with a deck of its own and a 2 ps step.

### Results

`aglitch immunity --jobs 6` wrote all 48 curves, 24 rows at each temperature, from 13,020 ngspice decks holding 21,752 copies of a cell, in 31.5 minutes on six cores while CI ran on the other two. An earlier run of the same command, before the report gained its table of pins without a curve, wrote the same ten files to the byte. No interval of any grid needed a split, and no row is immune by search. The table gives the rows at 125 °C and how far heating moves a height, the 125 °C height less the 25 °C one at the same width (reports/immunity.md).

| cell | rows with a curve | w0 at 125 °C (ps) | height at 10·w0, 125 °C (mV) | heating shift (mV) |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 5 | 65.9 to 111.8 | 600.0 to 642.1 | −31.3 to +62.2 |
| sg13g2_dfrbp_2 | 5 | 77.8 to 113.2 | 600.0 to 642.1 | −32.1 to +64.1 |
| sg13g2_sdfbbp_1 | 6 | 64.9 to 145.5 | 600.0 to 628.1 | −34.2 to +88.5 |
| sg13g2_dlhq_1 | 3 | 51.6 to 94.9 | 600.0 to 614.0 | −26.9 to +98.6 |
| sg13g2_dllrq_1 | 5 | 32.3 to 90.2 | 600.0 to 628.1 | −36.8 to +72.2 |

On 23 of the 24 rows heating moves w0 out, so a narrow glitch near w0 needs more height at 125 °C. The exception is RESET_B of sg13g2_dllrq_1 held inactive, whose w0 moves in from 33.0 to 32.3 ps. Past 1.5 to 2·w0 the 125 °C heights lie lower, by up to 37 mV, as the second design review's case S5 found. A 125 °C glitch must therefore be judged against the 125 °C curve.

### Playback

`aglitch playback` reads the written files back, plans the rows of each cell again from the configuration and the netlist it is given, and fails when a row has neither a curve, an immune statement nor a left-out statement in its file. It plays each curve at every grid width and at the middle of every interval, 5 % below in every state and 5 % above in one alignment after another until a state upsets. On the kit's netlist it played 720 widths of the 48 curves with no miss below or above, in about 4 minutes on eight cores (`aglitch playback`, split over two runs of one and four cells).

Playback runs its glitches in batches, so that an ngspice process loads the models once for many glitches. A circuit is the states of one row, alignment group and temperature. Every glitch of a circuit has the same sources up to its start at 1 ns, so all start from one stored state, and the alignment groups of a data row share the first group's with each state's nodes renamed. A store run plays the first glitch's sources from 0 to the glitch's start at the immunity step and prints every node voltage at its end in full. It keeps only the last femtosecond of its transient, so that print all gives one value for each node. Each circuit's batch takes those voltages as .ic lines. Each source holds from time 0 the level that it has at the glitch's start, and every later point moves earlier by the start less a lead of 100 ps, as do the excursion window, the judged time and the stop time. In a .control loop each glitch alters every source that moves, runs the transient with the single deck's step, measures each state, prints its tag and destroys its plot. Control-mode meas rounds its times and its result to seven digits, so each glitch measures with vector expressions that take the same time points as .meas MAX and FIND AT.

The batch holds the stored state by .ic and not by .nodeset. A .nodeset only guides the operating point, which then settles to DC, and the nodes inside transistor stacks that no gate drives lose the charge that the last edges left them. The curves are found 0.4 ns after those edges, and with .nodeset 8 of 1290 state glitches above the curve changed verdict. The stored state must also be at rest and on its rail.

- Every source must hold still over the 300 ps before the glitch in every state, or the deck builder stops and names the cell, row, state and source. The latest edge, D at 0.6 ns, ends 395 ps before the glitch.
- The store run must leave Q of each state within the upset share of VDD (120 mV) from the rail that the state holds before the glitch.
- Each glitch prints Q of every state at time 0, and the reader rejects the whole batch, naming the folder, the iteration and the state, when Q lies more than 1 µV from the level that the store left.

Each iteration of a batch prints batch_begin on standard output and on standard error and ends with a tag of its stimulus and the last time point of its plot. The reader (src/spice/batch.cpp) rejects the whole batch, naming the folder and the iteration, when a tag is missing or holds another stimulus, a transient stops short of its stop time, or an error falls inside an iteration on either stream. A tran that stops short with "Timestep too small" leaves the loop running and ngspice still exits with 0, so without this check the next measures would read a stale plot. The held-output, receiver pin and aggressor stage decks tag every iteration of their loops in the same way, and their 67 tables came out the same to the byte.

On the five cells at 25 and 125 °C the batched playback gave the same verdict as the single decks at all 720 played widths. Its 9006 measures of Q lay within 5.8 µV of theirs where an excursion is judged, and within 16 µV elsewhere. Bench by bench on the same two cores beside other work, the batches took 837 s where the single decks took 2151 s. Those batches still played the whole history before each glitch.

Starting from the stored state, the five benches kept the verdict of those batches at all 720 widths and in every one of their 4503 state glitches, with the same 177 runs and 2643 glitches. Where an excursion is judged it moved by at most 0.44 mV below the curve and 0.77 mV above it, and Q at the judged time by at most 0.011 mV. ImmunityBatch.OnePlayedWidthAgreesWithItsSingleDecks still holds the batch to its single decks within 10 µV, and it now misses by 105 µV on the excursion of a state that upsets above the curve, so it is a listed miss (tests/misses.txt and signoff/pending). On three cores, one bench after the other, the benches took these times.

| bench | single decks (s, two cores) | batches through the history (s, two cores) | batches through the history (s, three cores) | from the stored state (s, three cores) |
|---|---|---|---|---|
| playback_dfrbp_1 | 525 | 229 | 121 | 80 |
| playback_dfrbp_2 | 517 | 221 | 141 | 76 |
| playback_sdfbbp_1 | 673 | 253 | 179 | 100 |
| playback_dlhq_1 | 178 | 55 | 36 | 27 |
| playback_dllrq_1 | 258 | 79 | 58 | 42 |

We also tried playing each width 5 % above first in the one state that came nearest to upset below the curve, in a circuit of its own, and in the groups only where that state held. The verdicts came out the same at all 720 widths, but the nearest state often held, and the groups then played again. Bench by bench on two cores, the five benches took 746 s against 754 s for the plan above, with 2,916 glitches played against 2,643, so we kept the plan above.

## Liberty slice

`aglitch liberty` characterises plain NLDM timing of the five victim cells, sg13g2_buf_8, sg13g2_inv_1 and sg13g2_nand2b_1 at the kit's slow corner, mos_ss of cornerMOSlv.lib at 1.08 V and 125 °C, and writes liberty/sg13g2_aglitch_slow_1p08V_125C.lib. The file says in its first line that it is generated and by which command. Every table comes from our own ngspice runs on the kit's SPICE netlists. From the kit's Liberty of the same corner we take only the header, that is the units, thresholds, slew derating, nom_process, nom_voltage, nom_temperature and operating_conditions. Our own reader (src/liberty/header.cpp, on Boost.Spirit X3) parses the library group up to its first cell and fails on a missing, doubled or garbled attribute with its line. The area of each cell is the SIZE of its macro in the kit's LEF. The inverter and the two-input gate are in the slice so that Yosys can map the glue that the techmap of a flop with clear and preset needs with the slice alone (see Sign-off and CI).

The run has two forms.

- `aglitch liberty --refine` chooses the side states of each arc, refines the index grid of each cell and searches every constraint from its whole range. It writes the grid, the side states kept for each arc and each search's value to config/liberty_grid.toml, which says that it is generated.
- `aglitch liberty` characterises on that grid and those side states without refining, and starts each constraint search on a bracket 1 ps wide just below the value in the grid file, which widens until it holds the edge. The committed slice and the CI sample are written by this form, so the CI sample repeats the committed cells probe for probe.

### Cells and arcs

Each cell is described in config/aglitch.toml by its output functions and its ff or latch group, as Liberty writes them. A behavioural model of that description (src/liberty/cell.cpp) plays every input edge from every side vector and stored value and keeps those that move an output. The arcs follow from them.

| cell | delay arcs | constraints | pulse widths |
|---|---|---|---|
| sg13g2_dfrbp_1, _2 | CLK to Q and Q_N, RESET_B to Q (clear) and Q_N (preset) | setup and hold of D, recovery and removal of RESET_B, against rising CLK | CLK high and low, RESET_B low |
| sg13g2_sdfbbp_1 | CLK to Q and Q_N, RESET_B and SET_B to both | setup and hold of D, SCD and SCE, recovery and removal of RESET_B and SET_B | CLK high and low, RESET_B and SET_B low |
| sg13g2_dlhq_1 | D to Q, GATE to Q | setup and hold of D against falling GATE | GATE high |
| sg13g2_dllrq_1 | D to Q, GATE_N to Q, RESET_B to Q | setup and hold of D, recovery and removal of RESET_B, against rising GATE_N | GATE_N low, RESET_B low |
| sg13g2_buf_8 | A to X | | |
| sg13g2_inv_1 | A to Y | | |
| sg13g2_nand2b_1 | A_N and B to Y | | |

A clear or preset pin's arc is written as clear where the output falls and as preset where it rises, as the kit does, so RESET_B of sg13g2_dllrq_1 released while the latch is open is a preset arc.

Where several side vectors give the same arc, each is run at the four corners and the middle of the grid. Where one is the slowest at all five, the arc has a single timing group. Where the slowest changes across the grid, every state that is the slowest at one of the five points gets a timing group of its own, with the other inputs of that state as its when and the same levels as its sdf_cond, and each table follows its one state. signoff compares a delay with the slowest side state that its when allows, and with one state to a when each table stays smooth between points. The earlier form kept one table with the slowest state at each point, and the clear and preset arcs of RESET_B of both dfrbp flops missed between points by up to 14.1 ps in the slew of Q_N, because the slowest of their two states changed between grid points. In the last refining run these arcs split into two groups each, the clear arc of sg13g2_dllrq_1 into two, and seven arcs of sg13g2_sdfbbp_1 into two to four, and every table met the bound between points.

### Decks and drive

Five block templates under decks/ fill the frame decks/liberty.sp. liberty_arc.sp measures delay, output slew and the energy drawn from the supply for one edge. liberty_constraint.sp judges one setup, hold, recovery, removal or pulse probe. liberty_capacitance.sp takes the charge an input draws over each edge, liberty_power.sp the supply energy of an input edge that moves no output, and liberty_leakage.sp the supply current of one state. Each block is a copy of the cell with its own supply source, input sources and load, and [liberty] probes_per_deck is 1, so each ngspice run holds one probe.

- The input is a straight ramp, the waveform signoff uses when [models] waveform is not set, and we leave it unset. Its 20 % to 80 % time is the table's slew, so the full ramp is the slew over 0.6.
- Delays run from the input's 50 % crossing to the output's, and slews from 20 % to 80 % of the output, by the header's thresholds. The slew derate is 1.
- A state is stored by edges with a 100 ps slew. A step that moves a loaded output waits for it to settle, 0.5 ns plus 5 ns at the cell's largest load, and any other step waits 0.5 ns.
- The time step is at most 2 ps at the smallest load, rising in proportion to 50 ps at the largest. At light loads the output edge lasts 18 to 30 ps from 20 % to 80 %, and ngspice interpolates the slew's two crossings between time points. A larger step also lets a fast event inside the cell fall between two time points. At 400 ps the delay of D to Q of sg13g2_dlhq_1 at 750 ps slew and 300 fF read 149 ps short of a 20 ps run. Constraint probes load every output with the smallest load of the grid, 1 fF, and take at most 20 ps.
- Internal energy is the supply's energy over the launch window less the leakage of the starting state over that window, and less C·VDD² of the load when the output rises. The leakage is the state's own, from the leakage probes below.
- Leakage is the mean supply current over the last 50 ns of a state held for 1 µs. The inner nodes of a stored state settle through leakage itself, and a probe of sg13g2_dfrbp_1 with RESET_B held low read 15 nA after 10 ns, 2.31 nA after 500 ns and 2.21 nA after 1 µs.

We ran the arc decks of four grid points at 1 fF, as `aglitch liberty --cells sg13g2_buf_8,sg13g2_dlhq_1` wrote them with a 10 ps step, again at five largest steps. The slews are below, and 2 ps reads within 0.08 ps of 0.25 ps. The deck of D of sg13g2_dlhq_1 took 0.50 s at 10 ps, 0.78 s at 2 ps and 1.72 s at 1 ps on one core.

| arc at 1 fF | 10 ps | 2 ps | 1 ps | 0.5 ps | 0.25 ps |
|---|---|---|---|---|---|
| sg13g2_buf_8 A rise to X rise, 18.6 ps | 19.72 ps | 17.83 ps | 17.77 ps | 17.76 ps | 17.76 ps |
| sg13g2_buf_8 A rise to X rise, 80 ps | 19.48 ps | 17.83 ps | 17.82 ps | 17.80 ps | 17.80 ps |
| sg13g2_dlhq_1 D rise to Q rise, 80 ps | 26.80 ps | 25.64 ps | 25.61 ps | 25.60 ps | 25.60 ps |
| sg13g2_dlhq_1 GATE rise to Q rise, 80 ps | 26.95 ps | 25.68 ps | 25.63 ps | 25.61 ps | 25.61 ps |

Copies of a cell in one deck share the simulator's time points, so every edge of one probe shortens the steps of all. A deck of twelve copies of sg13g2_dfrbp_1 from the side-state step took 34.1 s on one core, and one of those probes alone 1.98 s with the same delay to six digits. One probe to a run costs two thirds as much, and each probe's result no longer depends on which probes share its deck, so the CI sample repeats the committed cells probe for probe.

### Input power

An input's energy depends on what its edge reaches. On sg13g2_sdfbbp_1 with CLK low and SCE low, D passes the scan multiplexer into the open master latch, whose two inverters switch, and rise plus fall take 16.6 to 16.9 fJ. With CLK high the master is closed and D drives the multiplexer alone (3.9 fJ), and with SCE high D is not selected (−0.03 to 0.5 fJ). The earlier slice wrote one internal power group without a when from the first state in which D toggles alone, which was the open master, and signoff's runs, which toggled D in other states, gave −0.41 to 9.07 fJ against our 16.79 fJ. Our deck counted no charge that signoff's does not. The scan path, Q and leakage played no part, since Q did not move and the leakage of the state is taken out.

Each input now has one internal_power group for each state in which its edges move no output and no other pin holds a clear or preset active, with the other inputs and the outputs of that state as its when. signoff simulates the state that a group's when names and compares its energy there. The summary of a run lists every state's energy at the fastest slew.

### Index grid

The slews run from 18.6 ps to 2507.4 ps and the loads from 1 fF to each cell's largest, 0.3 pF (0.6 pF for sg13g2_dfrbp_2 and 2.4 pF for sg13g2_buf_8), which span the kit's ranges. The first grid has six points on each axis. In the refining form each delay and slew table is then checked against ngspice between points, at the middle of every slew interval on the first, middle and last load, at the middle of every load interval on the first, middle and last slew, at the middle of the first load interval on every slew, and at the middle of the last cell. The first load interval bends most, since at light loads the cell's own output edge sets the slew. Where the bilinear table misses ngspice there by more than 5 % and more than 2 ps, the middle is added to that axis of the cell's grid and the new points are checked again, up to three rounds. An arc that still misses is left out of the slice and listed with its error. The grid that results is written to config/liberty_grid.toml.

`aglitch liberty --points` runs the arcs of [liberty.point] in ngspice with the stimulus, load and measures of the arc decks, at a largest step of 1 ps and again at 0.5 ps, and stops when halving the step moves a delay or slew by 0.05 ps or more. It compares the finer run with the slice's bilinear value at each point against 5 % or 2 ps, whichever is larger. The three points lie at the 80 ps slew and a light load, 4.7375 fF on sg13g2_dlhq_1 (D and GATE rising to Q rising) and 30.9875 fF on sg13g2_buf_8 (A rising to X rising), where the output edge lasts 20 to 40 ps. The bench arc_points of signoff/slice.toml runs the command from signoff's header and netlist and holds each figure, the error over that bound, to at most 1.

### Constraints

Each constraint has a definition and a bound of our own.

| constraint | definition |
|---|---|
| setup | the least time from the data pin's 50 % crossing to the clock's capturing 50 % crossing at which Q takes the new value with a delay at most 10 % above its delay with data settled 3 ns before the edge, and ends within 10 % of VDD of its rail |
| hold | the least time from the capturing crossing to the data pin's next crossing at which Q still takes the value the pin had at the edge, by the same 10 % pushout and end level |
| recovery | as setup, for the release of RESET_B or SET_B before the capturing edge, with Q taking the value D gives |
| removal | the least time from the capturing crossing to the release at which Q stays at the cleared or preset level, never leaving it by more than 10 % of VDD |
| minimum pulse width | the narrowest pulse, 50 % to 50 %, after which Q settles within 10 % of VDD of the rail that the function gives, 2.5 ns after the pulse |

For a latch the delay of setup is taken from the data edge, and its hold is judged as removal is, by Q keeping its value. A setup or hold of a pin is the largest over every side vector that moves the next state, so the select pin SCE of sg13g2_sdfbbp_1 takes the worse of storing either level. A pulse is never narrower than its own two half ramps.

The pulse rule is the one signoff's arcs check uses, the output settling at the right rail after the pulse, with no limit on its delay. A pulse width is the widest over every side vector, every value the pulse stores or forces, and every way the cell can hold the value before it, that is by the clock and by a clear or preset that forces that value. The earlier rule searched one side vector, which stored 0, after storing the old value with the clock, and signoff's check, which stores 1 after a clear by RESET_B, found the cell still failing 7 to 9 % above our value. On sg13g2_dlhq_1 storing 1 needs 110 to 120 ps of GATE high where storing 0 needed 88 ps, and on sg13g2_dfrbp_1 storing 1 after a clear needs 160 to 180 ps of CLK high, at either integration method and with or without the 1 fF load. LibertyPulse runs a stand-in cell that works from exactly the searched value, from 0.01 ps short of it and from 0.01 ps and 12.5 ps past it, and each search ends on the least width that works within 1 ps.

Constraint tables have two slews on each axis, 18.6 ps and 2507.4 ps, which span the kit's range. signoff compares constraints at one grid point and not between points.

The refining search brackets the least passing offset between −2 and 3 ns (a pulse between its floor and 3 ns more), and narrows the bracket to 1 ps, keeping the passing end. A step probes the middle, or a pair 1 ps apart around an estimate where it has one. The estimate is the secant across the bracket when both ends have a finite margin, or else the line through the two nearest passing offsets. A failure above a pass, which noise can give within a picosecond, leaves the bracket at the lowest pass above every failure. The searches of one grid row run in lock step. The first row starts from the whole bracket, and the next starts from its neighbour's result within 40 ps plus half the change of constrained slew, widened where that does not bracket. The run from the grid file starts every search at once on the 1 ps below its value there, which a probe at the value and one a picosecond short settle in one step when nothing has moved.

A probe is judged 2.5 ns after its last edge. Near its limit a flop can take the new value and lose it again a nanosecond later.

Our own bound on a constraint is 3 ps. The test LibertySecondRun runs a deck of its own, tests/cases/liberty_constraint_second_run.sp, at a 1 ps step on the setup and hold of D of sg13g2_dfrbp_1 at 18.6 ps slews, and requires the cell to meet the definition 3 ps beyond the committed value and to miss it 3 ps short. signoff's own check runs the cell 5 % beyond a constraint and 30 % short of it.

### Results

`aglitch liberty --refine --jobs 7` chose the side states, refined the grids and searched every constraint in 10,892 ngspice runs of one probe each, in 32 minutes on seven workers beside other work. It left no arc out. Against the grids of the refining run before it, at the 10 ps step, it added one load to sg13g2_buf_8, 60.975 fF in the middle of the first load interval, and two side states of sg13g2_sdfbbp_1 changed, while every constraint kept its value. `aglitch liberty --jobs 6` then wrote the committed slice from config/liberty_grid.toml in 4,221 runs and 17.3 minutes, while `aglitch liberty --cells sg13g2_dfrbp_1,sg13g2_buf_8 --jobs 2` wrote the sample that liberty/sample holds, which equals the slice cell by cell. `signoff run signoff/slice.toml` on this slice ended SIGNOFF PASS, with 335 of 335 arcs items, 11 of 11 logic items, 10 of 10 spec items and the planted fault caught. reports/liberty.md gives each cell's kit median and its worst arc against ngspice from that run.

| cell | probes (refining run) | probes (grid run) | kit median (%) | worst arc against ngspice |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | 1298 | 517 | 1.77 | CLK to Q rising slew, 1.08 ps |
| sg13g2_dfrbp_2 | 1305 | 516 | 2.54 | RESET_B to Q falling delay when !CLK&!D, 3.65 % |
| sg13g2_sdfbbp_1 | 5776 | 2096 | 2.35 | RESET_B to Q falling delay between points, 1.90 % |
| sg13g2_dlhq_1 | 601 | 233 | 1.43 | D to Q falling delay, 1.17 % |
| sg13g2_dllrq_1 | 1110 | 441 | 1.39 | RESET_B to Q falling slew when D&!GATE_N between points, 3.82 % |
| sg13g2_buf_8 | 171 | 87 | 5.20 | A to X rising slew, 0.72 % |
| sg13g2_inv_1 | 219 | 115 | 4.25 | A to Y falling slew between points, 3.15 % |
| sg13g2_nand2b_1 | 412 | 216 | 1.19 | A_N to Y rising delay between points, 1.45 % |

The bench arc_points of that run met its six rows. reports/liberty_points.md gives its figures from `aglitch liberty --points`, where the slews at the three points lie 1.61, 1.58 and 0.55 ps above ngspice, 0.70, 0.69 and 0.28 of the bound, and halving the step moved no figure by more than 0.006 ps.

Over the whole slice the kit median is 2.13 %, against signoff's bound of 25 % for plain netlists. The minimum pulse widths against signoff's check at 18.6 ps, from the same run, are below. Each cell worked at signoff's wider pulse and was disturbed at its 30 % narrower one.

| pulse | our table | signoff works at | signoff disturbed at | earlier table |
|---|---|---|---|---|
| CLK high of sg13g2_dfrbp_1 | 172.6 ps | 184.2 ps | 120.8 ps | 113.1 ps, still failing at 121.6 ps |
| CLK high of sg13g2_dfrbp_2 | 199.7 ps | 213.4 ps | 139.8 ps | 148.2 ps, still failing at 158.5 ps |
| GATE high of sg13g2_dlhq_1 | 114.0 ps | 121.8 ps | 79.8 ps | 88.15 ps, still failing at 95.93 ps |
| GATE_N low of sg13g2_dllrq_1 | 146.3 ps | 155.5 ps | 102.4 ps | 134.3 ps, still failing at 143.6 ps |

signoff judges one internal power group of each input in the state of its when. For D of sg13g2_sdfbbp_1 it took CLK high with SCE high and SCD low, where our rise plus fall of 0.440 fJ stands against its 0.433 fJ, and for D of sg13g2_dfrbp_1 CLK low, the open master, with 14.71 fJ against 14.62 fJ.

## SPEF and timed path

### SPEF of the coupled net

`aglitch spef --length-um L --coupled-um LC [--temperature-c T] --output FILE` writes the coupled net as IEEE 1481-1998 SPEF for OpenSTA. Both lines are at T, 125 °C by default, the slice's corner. The values come from the same network builder as the glitch reference deck, and the unit test Spef.NetworkEqualsReferenceDeckNodeByNode matches the two node by node, each resistor of the deck worked out from its r, tc1 and dtemp.

- The file begins with two comment lines. The first names the command that wrote it and the second gives L, Lc and the temperatures. The date is the fixed text "generated", so the same command always writes the same bytes.
- The units are 1 NS, 1 FF, 1 OHM and 1 HENRY, and every value has ten significant digits.
- The design flow is `"MISSING_NETS" "PIN_CAP NONE"`. The file holds only the two coupled nets and leaves pin capacitance to the slice.
- The name map lists the nets victim and aggressor, then the instances launch, capture, aggressor_driver and aggressor_receiver of tests/cases/timed_path.v.
- Each net's *D_NET gives its total, the driver pin (direction O) and the receiver pin (direction I), the ground capacitance of every node, the coupling capacitors and the resistors. The driver node is the driver pin, the receiver node is the receiver pin, and the inner nodes are NET:k, counted from the driver.

Each coupling capacitor is written in both nets, with its own net's node first. OpenSTA adds a coupling capacitor only to the net whose section names it, so a capacitor written once leaves the other net short by its coupling, with no warning. Our reader (src/wire/spef.cpp) reads only our own layout and fails, naming the line, on a garbled value, a missing or doubled header attribute, a coupling capacitor in one net only or of two values, a node off its driver's resistor path, and a total that differs from its capacitors.

| L / Lc (µm) at 125 °C | resistance a line | ground capacitance a line | coupling capacitance |
|---|---|---|---|
| 1000 / 600 | 591.2 Ω | 26.77 fF | 46.34 fF |

These agree within 1 % with the hand calculation from reports/wire.md in Spef.FirstPathTotalsAgreeWithHandCalculation, where a factor of 2 or swapped Cg and Cc fall outside. OpenSTA reads 73.11 fF of wire capacitance on each net. sta/coupled_net_1000_600.spef is the committed sample, and the test spef_sample_written_afresh writes it again and compares it byte for byte, failing when the sample is missing.

### Timed path

A launching sg13g2_dfrbp_1 drives the victim net into D of a capturing sg13g2_dfrbp_1, and sg13g2_buf_8 drives the aggressor net into D of a third flop (tests/cases/timed_path.v). One ideal clock drives all three flops with a period of 3 ns and a slew of 50 ps from 20 to 80 %, as the slice measures slew. RESET_B is high. D changes 1.5 ns after each clock edge with a 100 ps slew, so the second edge launches a rising Q and the third a falling Q, and one ngspice run gives both edges of a net. [timed_path] in config/aglitch.toml holds these settings and the two nets, 1000/600 µm and 700/300 µm.

OpenSTA (sta/timed_path.tcl) reads the slice, the netlist and the SPEF of the net, holds aggressor_in at 0 and reset_b at 1 by case analysis, and prints one line for each edge with the arrival at capture/D, the required time and the setup slack. OpenSTA has no signal-integrity analysis, and read_spef takes each coupling capacitor as a capacitor to ground at its full value. The ngspice run therefore holds the aggressor's input low, so its net stays at its rail but for what the victim couples into it, 52.8 mV at most on the first net. Our check of OpenSTA's log (src/liberty/sta_report.cpp) fails on any warning or error line, on a missing or repeated edge, on another path and on any line it cannot parse.

The ngspice deck (decks/timed_path.sp) instantiates the four cells and the same network at the slice's corner, which signoff's header of slow_hot sets as mos_ss, 1.08 V and .temp 125. The command refuses a header of any other corner. The deck adds no trise and no dtemp, and every resistor is the SPEF's 125 °C value written plainly with no temperature coefficient, so 1000 µm of Metal3 reads 591.2 Ω (TimedPathDeck.ThousandMicronsOfMetal3ReadFiveHundredNinetyOneOhms). The arrival runs from the clock's crossing of the library's input threshold to capture:D's crossing of its output threshold, both read from the slice's header, and capture:D must sit within 1 % of its rail before each launch and at the stop. The step is 2 ps, and 1 ps moved no arrival by more than 0.001 ps.

The error of an edge is 100 |OpenSTA − ngspice| / ngspice of the arrival, and a net's worst is the larger of its two edges. The bench timed_path of signoff/slice.toml runs `aglitch spef --timed-path` on signoff's header and netlist, and four [[spec]] rows hold each edge of each net to 10 %. Slack is printed and not judged, because its error scales with the clock period. The ngspice slack is OpenSTA's required time less the ngspice arrival, so both use the library's setup time.

| L / Lc (µm) | edge | OpenSTA arrival (ns) | ngspice arrival (ns) | error |
|---|---|---|---|---|
| 1000 / 600 | rise | 0.6321 | 0.6169 | 2.47 % |
| 1000 / 600 | fall | 0.5561 | 0.5412 | 2.76 % |
| 700 / 300 | rise | 0.4911 | 0.4838 | 1.52 % |
| 700 / 300 | fall | 0.4363 | 0.4294 | 1.60 % |

These come from the run that reports/timed_path.md names, the command on the kit's slow corner, and the bench in signoff's run of the slice of a025469 printed the same four errors. With OpenSTA's rise judged against ngspice's fall the errors would be 16.8 % and 14.4 %, so a swapped edge fails its row (ArrivalError.SwappedEdgesAreFlagged). OpenSTA's report of the first path is committed as sta/timed_path_1000_600.txt, and the test timed_path_sample_written_afresh writes it again from the committed slice and SPEF and compares.

## Hot-corner verdict

`aglitch verdict` judges every point of the 30 glitch tables against the noise immunity curves of the receiver, sg13g2_dfrbp_1. The glitch predicted at 25 °C, its peak and its width at half height, is compared with the curve of that pin and held level at 25 °C, and the glitch at 125 °C with the curve at 125 °C. The tables' peak and the curve's height are both measured away from the held rail, so they are compared directly, and between curve widths the height is linear in width, by the same code as playback.

| class | meaning |
|---|---|
| safe | below the curve at both temperatures |
| hot only | below at 25 °C and above at 125 °C |
| both | above at both temperatures |
| cold only | above at 25 °C and below at 125 °C, counted apart |
| immune | written immune by function in both noise immunity files (RESET_B held low) |

- A glitch narrower than a curve's first width is below it at any height. A glitch wider than its last width is not judged and is counted apart.
- A point is marginal where its peak lies within the band of a curve at either temperature. The band is the bisection bracket, 6 mV (0.5 % of VDD from [immunity]), plus the group's worst peak error in reports/accuracy.md, 6.5 to 21 mV in all.
- The D curve in the files is already the lowest over the alignments of the capturing edge and both stored values, since its bisection counts an upset in any of them.

| class | points |
|---|---|
| safe | 2875 |
| immune | 575 |
| hot only, both, cold only, marginal, not judged | 0 |

No receiver pin and polarity has a hot-only point anywhere in the tables' ranges, inside or outside the band, and reports/verdict.md says so for each. The nearest approach is CLK held high driven by sg13g2_dfrbp_1 at 20 ps, L = Lc = 800 µm, whose peak lies 39.9 mV below the 125 °C curve against a band of 15.6 mV. The largest Lc safe at 125 °C is the largest of the grid for every L and slew.

### Transistor-level check

`aglitch verdict --choose-points` writes config/verdict_points.toml, a generated list of five points for each of the five pins and polarities that have a curve. Hot-only points outside the band would come first, then the safe and both points next to the hot-only boundary. With no hot-only or both point in the tables, every list holds the nearest safe point of each victim cell.

`aglitch verdict --check`, the bench verdict of signoff/aglitch.toml, judges each listed point afresh and runs it in ngspice at 25 °C and at 125 °C. The deck holds the victim cell, the coupled net and the aggressor stage as the glitch reference deck builds them, with the receiver sg13g2_dfrbp_1 on the victim's net. At 125 °C the victim and the receiver are heated by trise = 100 and the victim's wire by dtemp, and the aggressor side stays at 25 °C. The receiver runs in the states that set the lowest height of its curve ([verdict_check.states]), prepared before the event by its own clock, data or reset.

A store run of each such history plays it at 25 °C to 10 ps before the event and prints every node. Each check run starts from the operating point at that state, set by .nodeset as in the glitch reference decks, with every source at its level at the event, and the aggressor's edge and a D row's capturing edge follow a lead of 200 ps. Against the decks that played the whole history, the peaks moved by at most 0.034 mV and the excursion of Q by at most 3.3 µV, and no upset changed. The 35 store runs and 70 check runs took 72 s on three cores against 114 s. The receiver thus starts from its DC state, where the curves were found 0.4 ns after the edges that stored it, as playback's batches still are. Near a curve that can move a state's verdict, as it did for 8 of 1290 glitches above the curves in playback with .nodeset, but every listed point lies 27 mV or more below its curve.

- On CLK, D holds the opposite of Q.
- On RESET_B held high, Q stores 1.
- On D, the capturing edge meets the glitch's end at half height, as the immunity decks place it, with Q once holding the value that the glitch would bring in, which sets the curve, and once the opposite value. A first analysis of the glitch alone finds its end, and a second in the same ngspice process adds the edge, under the batch rule.
- CLK held high and RESET_B held high change their worst state with width, so the bench stops where a predicted glitch falls outside the widths at which its listed state sets the curve.

A point upsets at a temperature where any of its states upsets, by the rule of the curves, and it disagrees where ngspice's upset at either temperature differs from the verdict. A [[spec]] row holds the count to 0. reports/verdict_check.md holds every point with both peaks.

| points | above a curve at 25 / 125 °C | upset at 25 / 125 °C | disagreements | runs |
|---|---|---|---|---|
| 25 | 0 / 0 | 0 / 0 | 0 | 35 store and 70 check |

The ngspice peaks lie within 1 to 14 mV of the predicted ones, and the nearest approach is 704.6 mV against a curve of 732.1 mV, CLK held high at 125 °C. Every listed point is safe, so the check shows that the receiver holds where the verdict calls a net safe, and cannot yet show an upset where the verdict puts a glitch above a curve. In an exploratory deck outside the tables, with the coupling capacitance doubled, a D held-high glitch of 835 mV and 448 ps at 125 °C, above the curve's 690 mV, did not upset, even with the capturing edge moved 50 to 200 ps earlier. The real glitch's slow trailing edge makes the width at half height a conservative bridge on D there. CLK held low at 1.6 times the coupling did upset.

## Study

`aglitch study` predicts the cases of Table 4 of the reference paper with our solver, for comparison only. The paper's aggressors 5X, 10X and 20X map to sg13g2_buf_4, sg13g2_buf_8 and sg13g2_buf_16, and its victims 1X and 2X to sg13g2_dfrbp_1 and sg13g2_dfrbp_2. The kit has no sg13g2_dfrbp_3, so cases 5 to 11 are not reproduced and no other cell stands in for the 3X victim. 20X appears only in those cases, so sg13g2_buf_16 is characterised but enters no reproduced case.

- The victim is held low and the glitch is taken at D of sg13g2_dfrbp_1. D drives one gate, the NAND of D and RESET_B, which with RESET_B high switches as the first inverter of the paper's receiver chain does. We therefore compare the disturbance at the receiver's first gate, not an upset.
- The aggressor input slew is 100 ps, since the paper states none. At this slew case 1 is the point of reports/glitch_slice.md.
- The paper's rows are in tests/cases/table4_paper.toml, and [study] in config/aglitch.toml names the cases of each trend.
- The paper runs 22 nm predictive models at 0.8 V and we run the kit at 1.2 V, so only the sign of each trend is compared.

| trend | cases | crosstalk at 25 °C | crosstalk at 125 °C | TICN |
|---|---|---|---|---|
| coupled length | 3, 2, 4 and 12, 13 | agrees | agrees | agrees |
| line length | 13, 3 | agrees | agrees | differs |
| victim drive | 1, 3 | agrees | agrees | agrees |
| aggressor drive | 14, 13 | agrees | agrees | agrees |

No two cases differ in line length alone, so that trend takes cases 13 and 3, which also differ by 100 µm of coupled length. Our TICN steps along coupled length at 1000 µm and on the line-length pair are 0.5 to 1.1 mV, about the size of the worst V_TICN error of the D held-low groups in reports/accuracy.md, so those signs are weakly resolved. `aglitch study --check` runs cases 1 and 14 in ngspice on the glitch bench's reference deck with each case's aggressor. Their peaks agree within 2.9 mV and their V_TICN within 0.3 mV, against the 20 mV and 15 mV of the locked limits. reports/table4.md holds every case and step.

## Sign-off and CI

signoff is the project's sign-off. signoff/aglitch.limits.toml is the project's copy of the specification's locked limits file. It holds the kind (models), the kit, the typ corner and the bound of every [[spec]] row, with the 30 V_TICN rows and the 10 playback rows. signoff/aglitch.toml holds [library] with the five victims and sg13g2_buf_8, the benches, the row of the bench vticn_point and the planted faults, and models.no_liberty, which says that the spec rows judge the glitch and immunity models at the typ corner.

| bench | command | rows |
|---|---|---|
| glitch | `aglitch validate` on signoff's header and netlist | peak, V_TICN and width at the worst unseen point, V_TICN sign and size for each of the 30 groups of cell, receiver pin and polarity |
| edge | `aglitch validate --points fixed` | signed peak at two fixed points inside the tables, on every victim cell |
| heating | `aglitch characterise --heating-check` | held-output current at 125 °C by trise against a fixed deck at .temp 125, within 1 % |
| vticn_point | `aglitch validate --points heating` on signoff's header and netlist | V_TICN sign and size at the drawn point of the largest ngspice V_TICN of sg13g2_dfrbp_1 D held low ([validation.heating_point]), the same figure as the glitch bench gives that group, in a row of signoff/aglitch.toml |
| wire | `aglitch wire` | recomputed Table 2 and 1000 µm of Metal3 at 25 and 125 °C, within half a unit of the hand value's last digit |
| playback_CELL, one for each victim | `aglitch playback --cells CELL` on signoff's header and netlist | counts of played widths where a glitch 5 % below a curve upsets some state, and where one 5 % above upsets none, each held to 0 |
| verdict | `aglitch verdict --check` on signoff's header and netlist | count of listed points where the receiver upsets in ngspice otherwise than the verdict says, held to 0 |

Each planted fault is a patch under tests/faults that signoff applies to a copy of the project. A copied CMake tree would compile the original sources, so each fault's build configures a fresh tree under a relative path with ccache based at the copy's root, and the test FaultBuild.PatchedSourceChangesTheCopiedBinary shows that a patched source reaches the copy's binary. The fresh tree is planted/, at the depth of build/. ccache hashes the include paths relative to the build folder, so a tree one level deeper, as build/planted was, saw ../../src where the original build saw ../src and missed the cache on every compile. A fault's build took 2 min 23 s on two cores that way, and takes 3 s now that only the patched file compiles.

The victim-left-unheated fault is caught by a bench of its own, vticn_point, which runs only the drawn point of sg13g2_dfrbp_1 D held low where ngspice gives the largest V_TICN (28.15 mV at 116.8 ps, 952.5 µm, 481.5 µm and 121.8 °C). The fault therefore reruns two ngspice runs in about 10 s instead of the 240 runs of the glitch bench. The locked rows vticn_largest_* still run in the glitch bench on the clean copy.

| fault | caught by | value with the fault |
|---|---|---|
| Cg and Cc swapped | table2_ground | 52.37 pF/m against 18.34 |
| sign of αR flipped | metal3_resistance_125c | 288.8 Ω against 591.2 |
| temperature fed in kelvin | held_current_125c | 38.6 % against 1 % |
| aggressor edge reversed | fixed_peak_error | 1220 mV against 20 mV |
| victim left unheated | vticn_point_dfrbp_1_d_held_low | 2.5 against 1 |
| noise immunity heights written 10 % high | playback_misses_below_dfrbp_1 | 150 of 150 played widths against 0 |

The slice has a configuration of its own, signoff/slice.toml with the locked signoff/slice.limits.toml, because [library] cells are judged at every corner of a configuration and the locked typ corner carries no Liberty file. Its slow_hot corner (process ss, 1.08 V, 125 °C) names the committed slice, which signoff's logic, liberty, arcs and reference checks judge against ngspice and the kit's tables of that corner. The reference check holds the median error of plain netlists to 25 %. The configuration's own benches are the timed path and arc_points, which checks the slice between grid points at light loads (see Index grid). CI rebuilds sg13g2_dfrbp_1 and sg13g2_buf_8 into build/liberty_sample with `aglitch liberty --cells sg13g2_dfrbp_1,sg13g2_buf_8`, and [[rebuilt]] holds them to liberty/sample, which the same command wrote. The unit test liberty_sample_matches_slice holds each cell of liberty/sample to the same cell of the slice, so the rebuilt sample also holds the slice.

| fault | caught by | value with the fault |
|---|---|---|
| rise and fall of the CLK to Q arc of sg13g2_dfrbp_1 swapped in the writer | arcs | CLK to Q falling delay 1605 ps against 1386 ps in ngspice at 80 ps and 300 fF, +15.7 % |

The swap fault's build rewrites the committed slice with `aglitch liberty --rewrite`, so signoff judges the patched writer's file. The height fault is a patch of the Liberty writer. Its build rewrites the committed noise immunity files from their own curves with `aglitch immunity --rewrite`, so the playback of sg13g2_dfrbp_1 plays the written heights, and a glitch played 5 % below a written height then lies 4.5 % above the measured one.

CI also rebuilds one row of the noise immunity curves, CLK held low of sg13g2_dfrbp_1 at 125 °C, into build/immunity_sample with the same command that wrote liberty/immunity_sample, and signoff's [[rebuilt]] check holds the two equal. Neither OpenSTA nor Yosys reads the noise immunity groups' values, so our own reader in `aglitch playback` checks each table's widths and heights.

Yosys maps tests/cases/slice_design.v onto the slice alone (tools/check_slice_mapping.sh) and tests/cases/immunity_design.v onto the noise immunity files of each temperature (tools/check_immunity_liberty.sh, which also reads each file in OpenSTA with no warning), both run by the unit tests. dfflibmap cannot read the next_state of sg13g2_sdfbbp_1, which is a scan multiplexer, so our techmap synth/map_clear_preset.v maps each flop with asynchronous clear and preset onto it, with SCE and SCD tied low, after dfflegalize has moved any enable into logic. Yosys's flop clears when both inputs are active, while sg13g2_sdfbbp_1 holds Q high in our ngspice run, in its ff group and in the kit's Verilog model. The techmap therefore holds SET_B high while RESET_B is low. abc maps this mask, and the inverters that the other polarities need, from a glue library. The slice is its own glue, with sg13g2_inv_1 and sg13g2_nand2b_1. The noise immunity files hold only the five victims, so their check takes the glue from the kit's typ 1.20 V file, of their own process and supply, and reads only its cells' functions.

| clock | preset | clear | glue |
|---|---|---|---|
| rising | low | low | one sg13g2_nand2b_1 |
| rising | low or high | high or low, not both low | one sg13g2_inv_1 and one sg13g2_nand2b_1 |
| falling | any | any | as rising, and one sg13g2_inv_1 on CLK |

Each mapped netlist is simulated in Icarus Verilog 13 beside its design, in 4000 steps. At each step one input, picked from a fixed seed, changes, and every output is compared 1 ns later wherever the design holds 0 or 1. The cells follow the kit's Verilog model where it lies. The Yosys cells of the design follow our own models in synth/yosys_cells_reference.v, because simcells.v models $_DFFSR_ on edges and misses a preset still held when the clear lets go. The check fails on any mismatch. It also fails when a flop with clear and preset never reached both inputs active, each alone, the release of each while the other holds, or the capture of 0 and of 1. The slice design maps its 14 flops and latches, 10 of them onto sg13g2_sdfbbp_1 with 12 sg13g2_inv_1 and 15 sg13g2_nand2b_1, and passes with no mismatch. The techmap without the mask gives 10,830 mismatches, and without the inverter of an active-high clear 12,321.

The edge fault is caught at fixed points, where ngspice gives held-low and held-high peaks 61 to 106 mV apart on every victim cell (reports/fixed_points.md), so even a fault that swapped the polarities would miss the 20 mV bound. The fault values come from the CI run below, whose `signoff run signoff/aglitch.toml` ended SIGNOFF PASS with 50 of 50 spec items, 6 of 6 faults and the sample rebuilt with no entry differing.

.ci/run installs the packages it uses, checks ngspice 45, sta, yosys, Icarus Verilog, signoff and the kit, builds, characterises all five victim cells afresh, runs the unit tests by the README's command, predicts the 30 tables, rebuilds the noise immunity sample and the Liberty sample, and runs `signoff run signoff/aglitch.toml` and `signoff run signoff/slice.toml` whole. The unit tests of the glitch model read the tables that the characterisation stage has just written (AGLITCH_CHARACTERISED), where a run of the README's command alone characterises them itself. CI fails when signoff fails or when signoff/pending holds a row of a spec gate, and it prints signoff/pending and the time of each stage.

A run of .ci/run on a fresh clone of acbf7b6 with an empty HOME, held to two cores with `taskset -c 0,1` on an otherwise quiet machine, passed in 31.2 minutes, with SIGNOFF PASS from both configurations. Its stage times stand below beside the budget of the architecture's CI table. The noise immunity and Liberty samples ran at once, so their times share one row, and signoff runs the verdict check among the other benches, so the two share one row too.

| stage | time | budget |
|---|---|---|
| packages, tool checks and build, ccache empty | 260 s | |
| unit tests, 523, on the tables of the characterisation stage, and the listed miss run apart | 83 s | |
| packages, build and unit tests together | 5.7 min | 8 min |
| glitch characterisation, 151 runs | 66 s | |
| glitch tables, 17,250 points | 59 s | |
| glitch characterisation and tables together | 2.1 min | 3 min |
| noise immunity sample (one row) and Liberty sample (sg13g2_dfrbp_1 and sg13g2_buf_8) | 3.5 min | 7 min |
| signoff benches of signoff/aglitch.toml with the verdict check (52 spec items) | 14.1 min | 17 min and 3 min |
| planted faults of signoff/aglitch.toml (6 of 6) | 3.0 min | 8 min, with the slice's fault |
| `signoff run signoff/slice.toml` with the timed path, its fault included (44 s) | 2.7 min | 4 min |
| whole run | 31.2 min | 50 min |

Inside the benches row, signoff ran two benches at a time. The glitch bench took 402 s, the five playback benches 969 s between them, the edge bench 65 s and the verdict check 57 s, each beside another bench.

The benches row was the one that two-core runs had missed before the reference runs and the playback batches started from a stored state. Four fresh runs of the same kind, of commits between 092fcff and 669892e, gave 21.7, 17.9, 19.2 and 25.3 minutes for it, since the machine's speed moves that much between runs. In the run of 669892e the same benches took 2,880 s between them against 1,506 s here, so the row now has room for a run about 40 % slower than this one.

Earlier runs of .ci/run on two cores took 34 minutes before the Liberty slice and 90 minutes with it (the run of 55463f3: build 372 s, Liberty sample 340 s, signoff benches 54 minutes with single-deck playback and the reference runs at a 2 ps step, planted faults 700 s). The changes between that run and the one above were playback in batches, the reference step of 5 ps and a stop 1.5 ns after the event, 3000 solver steps, tests and the command line compiled at -O1, the samples run at once, planted builds at the depth of build/, whose compiles ccache now serves, and reference runs and playback batches that start from a stored state.


