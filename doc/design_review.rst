Design review findings
======================

We keep here the findings of the design reviews of aglitch, each with the case that fails, its severity, the fix and the test or run that covers it in this project. A finding whose part is not built yet names the row of signoff/pending that holds it until then.

First review
------------

The first review was held on the plan, before any design work. Its ten findings are R1 to R10.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run that covers it here
   * - R1
     - The 15 mV V_TICN bound passes a model that ignores heating. Our validation draw gives V_TICN from 11 to 32 mV on SG13G2, so a solver that leaves the victim unheated reports 0, misses by only 11 mV on the held-high points, and a swapped sense at 7 mV would be only 14 mV off.
     - high
     - At the largest ngspice \|V_TICN\| the prediction must lie within 40 % of it, which also fixes its sign. A planted fault leaves the victim unheated.
     - The 30 spec rows vticn_largest_CELL_PIN_POLARITY of the glitch bench, one for each victim cell, receiver pin and polarity. The fault unheated_victim, caught by the row vticn_point_dfrbp_1_d_held_low of the bench vticn_point, which runs the drawn point of the largest ngspice V_TICN of sg13g2_dfrbp_1 D held low alone (2.5 against 1 with the fault, 0.013 without). Validation.VticnRatioJustPastFortyPercentAndWrongSign.
   * - R2
     - Replaying the aggressor's first stage from waveforms recorded at the grid slews leaves an unseen slew without a waveform and with the wrong Miller loading.
     - high
     - Both stages of sg13g2_buf_8 are DC tables with their terminal charges, and the solver integrates net1 as a node.
     - CharacterisedCells.AggressorAtAnOffGridSlewAgreesWithNgspice (137 ps, delay and slew within 5 % or 2 ps of ngspice), and every point of the glitch bench.
   * - R3
     - A reversed aggressor edge drives a held-low victim to about −0.4 to −0.6 V, past a table that ends at −0.24 V, so the bench stops with a range error and signoff counts the crash as no catch.
     - high
     - Tables span −0.6·VDD to 1.6·VDD. The peak is signed towards the other rail. The edge fault is caught at fixed points.
     - CharacterisedCells.ReversedEdgeGivesANegativePeakInsideTheTables, Metrics.ReversedGlitchGivesNegativePeak, and the fault reverse_aggressor_edge caught by fixed_peak_error at 1220 mV.
   * - R4
     - A DC sweep of a flop or latch output has no history, so the held-low table can silently belong to the held-high state.
     - high
     - The deck clocks the state in, sweeps from .nodeset at its end, and accepts the run only if the rail currents show the held state.
     - Built on the flop, the latch and the scan flop. HeldOutput.BothStatesOfTheFlopHoldTheirRails, BothStatesOfTheLatchHoldTheirRails and BothStatesOfTheScanFlopHoldTheirRails run both states of sg13g2_dfrbp_1, sg13g2_dlhq_1 and sg13g2_sdfbbp_1. HeldOutput.TableOfTheOtherStateFails, TableOfTheOtherStateOfTheLatchFails and TableOfTheOtherStateOfTheScanFlopFails show that a table of the other state fails. Every table of the five victims passes the rail-current check in each characterisation.
   * - R5
     - signoff builds a planted fault in a copy of the project and its build folder. A copied CMake tree holds absolute paths and compiles the original sources, so every fault leaves its row passing.
     - high
     - Each fault's build configures a fresh tree under a relative path, with ccache based at the copy's root (tests/faults/build.sh).
     - FaultBuild.PatchedSourceChangesTheCopiedBinary, and the faults check of every signoff run, 6 of 6 caught.
   * - R6
     - The whole Liberty slice costs about 6,600 runs of a second, close to an hour on two cores.
     - high
     - CI rebuilds a fixed sample held by [[rebuilt]], and signoff judges the committed slice whole.
     - Built. CI rebuilds sg13g2_dfrbp_1 and sg13g2_buf_8 with `aglitch liberty --cells sg13g2_dfrbp_1,sg13g2_buf_8`, and the [[rebuilt]] check of `signoff run signoff/slice.toml` holds them to liberty/sample, whose cells the unit test liberty_sample_matches_slice holds to the committed slice. Constraint searches of a grid row start from the neighbouring row's result. .ci/run prints the time of each stage, and doc/method.md gives them for a run on two cores. In the CI run of e7a747f on two cores the sample took 1026 s and came out equal to liberty/sample to the byte, against the plan's 15 minutes for the sample and the slice's checks together. CI on two cores then took more than 60 minutes, and plan:ci:two_cores held it open until the run of acbf7b6 passed in 31.2 minutes (row T1).
   * - R7
     - A flop's CLK held high has no immunity curve, yet a falling glitch opens the master and its rising end captures D.
     - medium
     - Every pin and polarity with a glitch table gets a curve from the same held level, or is written immune with its reason.
     - Built. Flop clocks are searched from both levels, and every data, clock, clear and preset pin with a glitch table has a curve from the same held level or is written immune with its reason. CLK of sg13g2_dfrbp_1 held high has w0 = 111.8 ps at 125 °C, with heights from 1195 mV at w0 to 600 mV at 10·w0 (reports/immunity.md, run `aglitch immunity --jobs 6`). Its curves at 25 and 125 °C are played back by the bench playback_dfrbp_1, and the same holds for sg13g2_dfrbp_2 and sg13g2_sdfbbp_1.
   * - R8
     - At Lc = L the lead was six π sections of zero length, so the solver stamped 1/0 and ngspice silently replaced 0 Ω by 1e-12 Ω.
     - medium
     - The lead is left out where Lc = L.
     - Wire.FullyCoupledNetHasNoLead, Wire.ShortLeadHasSixSections and Wire.SpiceLinesOfFullyCoupledNet for the network and the written deck, and CharacterisedCells.FullyCoupledNetRunsInTheSolver at 700/700 and 700/699 µm.
   * - R9
     - The immunity curve is steepest next to the narrowest upsetting width w0, so the interpolated height between w0 and 1.5·w0 is 10 % high and a glitch 5 % below it upsets the cell.
     - medium
     - Widths at 1.1 and 1.25·w0, and an interval whose mid-width playback misses is split.
     - Built. The grid is w0 × 1, 1.1, 1.25, 1.5, 2, 3, 5 and 10, and `aglitch immunity` plays each interval back at its middle width and splits it where that misses (ImmunitySearch.MidWidthThatMissesIsSplit). None of the 48 curves needed a split. Each playback bench plays every grid width and the middle of every interval again, 5 % below and above.
   * - R10
     - The timed path instantiates sg13g2_buf_8, but the slice held only the victim cells, so OpenSTA could not link the netlist from the slice alone.
     - medium
     - sg13g2_buf_8 is characterised into the slice.
     - Built. sg13g2_buf_8 is a cell of liberty/sg13g2_aglitch_slow_1p08V_125C.lib, and OpenSTA reads the slice with no complaint in the liberty check of `signoff run signoff/slice.toml`. The timed path's netlist and SPEF are not built yet (plan:sta:timed_path, plan:spef:coupled_net), so the link of that netlist is still to be shown.

Second review
-------------

The second review read the plan and the specification and simulated nothing. We ran the shortest simulation that would show each case, at the tt corner with VDD = 1.2 V and 25 °C ambient. The probe decks and their driver are in tests/cases/review, where README.md gives every number. All five cases held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Case and what our run showed
     - Severity
     - Fix
     - Status here
   * - S1
     - The plan writes an active reset as immune by function. On sg13g2_dllrq_1 with GATE_N low (open), D high and RESET_B held low, a full-rail release of RESET_B 40 ps wide lets Q follow D, and at 100 ps Q reaches about 1.29 V. The flop sg13g2_dfrbp_1 in the same state moves Q by 1 mV at any width up to 2 ns.
     - high
     - Characterise and play back the rising RESET_B glitch on the open latch. Only flop resets are written immune by function.
     - Built. RESET_B of sg13g2_dllrq_1 held active with GATE_N open and D high has a curve, with w0 = 42.9 ps at 25 °C and 44.6 ps at 125 °C when Q drives the D pin of sg13g2_dfrbp_1 (reports/immunity.md). Only the flops' active clear and preset are written immune by function (ImmunityPlan.RowsAndImmunePinsOfEachCell), and the bench playback_dllrq_1 plays the latch's curve back.
   * - S2
     - CI characterises only sg13g2_dfrbp_1, so a fault in another victim cell's model leaves every bench passing on that one cell's data.
     - high
     - CI characterises all five victim cells for the glitch bench, and the bench fails when a configured cell has no tables.
     - Built. CI characterises all five victim cells afresh, and the glitch bench draws 4 points for each cell, receiver pin and polarity. The bench stops before any run when a configured cell, pin or polarity has no tables (CharacterisedCells.MissingTablesOfAConfiguredCellFail). A playback bench for each victim plays back its committed curves at both temperatures, and fails when a configured cell or row has no curve in its file.
   * - S3
     - The sign and size of V_TICN were judged only at the one drawn point with the largest value, so a whole table with the wrong sign could pass, and the 2 mV floor let 4 mV be predicted as 2 mV.
     - high
     - Judge the largest point of each victim cell, receiver pin and polarity, with no floor.
     - Built. The glitch bench prints one ratio for each of the 30 groups of cell, receiver pin and polarity, and each has its spec row. Validation.VticnRatioJustPastFortyPercentAndWrongSign checks 4 mV predicted as 2 mV.
   * - S4
     - With CLK held low, both Q = 0 with D = 1 and Q = 1 with D = 0 fit the plan's state. On sg13g2_dfrbp_1 at 150 ps the lowest upsetting rising glitch is 0.904 V in the first state and 0.808 V in the second, and at 200 ps 0.806 V and 0.749 V. A curve taken in the first state alone is 58 to 95 mV too high.
     - high
     - Take the lowest curve over both stored values and both clock or gate levels the row allows. Play back 5 % below in every state and 5 % above in the worst.
     - Built. A curve is bisected over all states of its row at once, so it is the lowest (ImmunitySearch.HeightsFollowTheLowerStateWithQHighLowerAtNarrowWidths and its swapped twin). For CLK of sg13g2_dfrbp_1 held low, Q stored high is the state that upsets at all eight widths at 125 °C. Playback runs 5 % below in every state and 5 % above in any state, which is the worst one.
   * - S5
     - The immunity curves had no defined temperature. In the weaker state of S4, heating the cell by trise = 100 lowers the upset height by 19 mV at 150 ps and 21 mV at 200 ps, so a 25 °C curve is too high for a 125 °C glitch.
     - medium
     - Immunity characterisation and playback run with trise = 100 on the cell under test, and the Liberty curves are written at 125 °C.
     - Built. The cell under test takes trise = 100 for the 125 °C curves and none for the 25 °C ones, at 25 °C ambient, and each file is written at its temperature. Heating moves w0 out (62.0 to 65.9 ps for CLK of sg13g2_dfrbp_1 held low) and lowers the wide-glitch heights, by 25.6 mV at 198 ps on that row (reports/immunity.md). The playback benches run both temperatures at the typ corner.

Third review
------------

The third review read the plan after the Liberty slice was built and looked for faults in the parts added then. Its findings are T1 to T5. All five are built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run that covers it here
   * - T1
     - The CI budget counted only ngspice and compiler time, so the unit tests, the solver points and signoff's own work fell outside it, batching could not cut the Liberty sample, and the victim-left-unheated fault reran all 240 runs of the glitch bench for one row.
     - high
     - The budget is wall time under ``taskset -c 0,1`` on a fresh clone, every process counted, 50 minutes in all. A fault's row reads a bench of its own points where the whole bench is too slow. plan:ci:two_cores stays until a two-core run passes.
     - Built. .ci/run prints each stage's wall time, and the fresh run of acbf7b6 under ``taskset -c 0,1`` with an empty HOME passed in 31.2 minutes against the 50 of the budget, with every row met and the signoff benches and the verdict check at 14.1 minutes against their 20 (doc/method.md gives the table). Four earlier runs had given that row 17.9 to 25.3 minutes. The reference runs of the glitch, edge and verdict benches and the playback batches now start from a state that one store run clocks in for many runs, which halved the benches' time, and plan:ci:two_cores has left signoff/pending. The unheated-victim fault reads the bench vticn_point of its own point, one store run and two reference runs instead of 240.
   * - T2
     - The verdict's 5 % marginal band hid every hot-only point, so the check of the class that the user asks about could not fail.
     - high
     - The band is the curve's bracket plus the group's measured worst peak error, and the check says plainly where a group has no hot-only point outside it.
     - Built. The band is the curve's bisection bracket, 0.5 % of VDD from [immunity], plus the group's worst peak error read from reports/accuracy.md, 6.5 to 21 mV. The run of reports/verdict.md finds no hot-only point at all in the tables' ranges, not only none outside the band, and says so for each pin and polarity. The nearest point lies 39.9 mV below the 125 °C curve of CLK held high. config/verdict_points.toml therefore holds the 25 nearest safe points, and the bench verdict of signoff/aglitch.toml found 0 disagreements on them in the CI run of 7bac536, as did the run of the command that reports/verdict_check.md names. The check can fail on a point that upsets where the verdict calls it safe, but not yet on a hot-only point. tests/verdict_test.cpp covers the band at each limit at both temperatures.
   * - T3
     - The timed path was listed with the typ benches, while the slice is at ss, 1.08 V and 125 °C, and the same deck code at slow_hot would add trise and dtemp on top of .temp 125.
     - high
     - The timed path is a bench of signoff/slice.toml with no trise, no dtemp and the SPEF's 125 °C resistors as plain values. Data arrival of both edges is judged, and slack is not.
     - Built. The timed path is the bench timed_path of signoff/slice.toml at slow_hot, whose header sets mos_ss, 1.08 V and .temp 125. TimedPathDeck.ThousandMicronsOfMetal3ReadFiveHundredNinetyOneOhms reads 591.2 Ω from the resistors of the written deck and finds no tc1, dtemp or trise in it, and TimedPathDeck.HeaderOfAnotherCornerFails refuses a header of another corner. Four [[spec]] rows hold the arrival error of each edge of both nets to 10 %, and slack is printed only. The run of reports/timed_path.md met them at 2.47, 2.76, 1.52 and 1.60 %.
   * - T4
     - Yosys's flop with clear and preset stores 0 when both are active, and sg13g2_sdfbbp_1 stores 1, so a techmap that only ties SCE low gives a netlist that differs from its RTL, which a check that the cell is present would pass.
     - high
     - The techmap masks the preset while the clear is active, and the mapped design is checked against its RTL by simulation with vectors that assert both inputs and each polarity.
     - Built. synth/map_clear_preset.v maps all eight polarities of clock, clear and preset onto sg13g2_sdfbbp_1 with SCE and SCD tied low and SET_B held high while RESET_B is low. tools/check_slice_mapping.sh maps tests/cases/slice_design.v with the slice alone, 10 of its 14 flops and latches onto sg13g2_sdfbbp_1, and simulates the mapped netlist against the design in Icarus Verilog with the kit's Verilog cell models over 4000 steps that reach both inputs active, each alone and each release, with no mismatch. The test liberty_slice_mapping_check_cases plants a techmap without the mask (10,830 mismatches), without the inverter of an active-high clear (12,321) and without the clock inverter of a falling-edge flop (508), and each fails. tools/check_immunity_liberty.sh requires sg13g2_sdfbbp_1 in the mapping onto the noise immunity files.
   * - T5
     - In a batched ngspice process a tran that stops short leaves the loop running and quit returns 0, so the next measurement reads a stale plot, and a glitch 5 % below the curve that aborts before Q moves reads as no upset.
     - high
     - Each iteration destroys the previous plot and prints a tag with its stimulus and the last time point reached, and the reader rejects the batch, naming the folder and the iteration, when any iteration lacks them or logs an error.
     - Built. src/spice/batch.cpp checks every batched ngspice process: each iteration prints batch_begin on both streams and ends with a tag of its stimulus and last time point, and the reader rejects the whole batch, naming the folder and the iteration, when a tag is missing or another's, a transient stops short, or an error falls inside an iteration. The tests of tests/batch_test.cpp reject a stand-in batch whose third iteration stops short, one whose third iteration lacks its tag and one that logs an error in one iteration, and a real ngspice batch whose third iteration stops short, each with the iteration named. Playback runs in such batches, with the same verdict as single decks at all 720 played widths, and the held-output, receiver pin and aggressor stage loops are tagged the same way.

Later findings
--------------

Findings from runs after the third review stand here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run that covers it here
   * - L1
     - Light-load slews read up to 1.9 ps high at the 10 ps arc step, shared by the refining check, and three missed the bound.
     - high
     - 2 ps step, first load interval checked at every slew.
     - Bench arc_points.
