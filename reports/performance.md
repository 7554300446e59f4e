# Solver cost

The solver plays the coupled net of a glitch point against the cell tables for 4000 fixed steps of 0.5 ps. This note records what one point costs on one core, against the solver it replaced and against one ngspice run of the same net. It is a benchmark, not a CI gate.

## How a point is solved

The integration, the Newton tolerances, the step and the step count are those of the design. The cost comes down in the linear algebra and in the tables.

- The model numbers the unknowns along the lines, net1 first and then the aggressor and victim node of each position side by side, so that the matrix is a band two nodes wide. The solver checks that order against a reverse Cuthill-McKee order and keeps the narrower one.
- G and C of the RC network are stamped once for each point. Their sum for a pair of integration weights is formed once and reused until the weights change, which happens only around the breakpoints of the aggressor ramp.
- Only five unknowns carry table entries (net1, both drivers and both receivers). The other 22 (10 where Lc = L) are linear, so we eliminate them once for each pair of weights and keep the inverse of their block. Each Newton iteration then factors only the 5 by 5 Schur complement with partial pivoting, and the interior values follow from two matrix products.
- The DC operating point, and any net where that elimination does not pay (more than 16 unknowns with tables) or cannot be made, factors the whole band by LU with partial pivoting. A pivot that is zero or not a number stops the step with the node and the time named.
- Newton starts each step from the quadratic through the last three solutions since the last breakpoint. A guess past a table edge falls back to the last solution.
- A table is sampled again only where its voltages moved, and tables on one grid share the search for their interval. Each interval holds its cubic in powers of the local coordinate, so a sample is a few multiplications.
- The step loop allocates nothing.

## One point

The point is the benchmark's own, sg13g2_dfrbp_1 held low driving its D pin at slew 137 ps, L = 900 µm, Lc = 600 µm and 125 °C, on the baseline tables of sg13g2_dfrbp_1 at 25, 50, 75, 100 and 125 °C. Times are medians of five repetitions on one core.

| run | time | Newton iterations | peak at the receiver |
|---|---|---|---|
| solver of commit f7a5e99 | 62.4 ms | 6765 | 537.611 mV |
| solver now | 4.38 ms | 4260 | 537.611 mV |
| ngspice, coupled_net.sp at transistor level | 2.539 s | | 538.831 mV |

The solver is 14 times faster than before and 580 times faster than the ngspice run. This machine is shared, and over the day's runs the medians of this benchmark ranged from 4.4 to 4.8 ms and those of the previous solver from 62 to 74 ms. The goal of 5 ms a point is met. The goal of 1000 times ngspice is not, since the reference run takes 2.5 s here and 1000 times would need 2.5 ms a point. Most of what remains is the two table evaluations and the two linear products of each step, and one product with the 22 by 22 interior inverse.

## After the reference decks started from a stored state

The glitch reference decks now start from the operating point at a state that a store run of their group clocks in once, so an ngspice run of the benchmark's point no longer plays the history before its event (doc/method.md, "Validation against ngspice"). The benchmark runs the store once outside its timed runs. In the run below, on a machine that gave slower times than the run above for the same solver, one point took these times.

| run | time | Newton iterations | peak at the receiver |
|---|---|---|---|
| solver, config/aglitch.toml and build/characterise | 7.33 ms | 3260 | 537.611 mV |
| ngspice from the stored state, store run not counted | 1.239 s | | 538.554 mV |

The solver is 169 times faster than that ngspice run, and the table set of 17,250 points took 112.9 s on one core, 189 times less than one such run a point. The goal of 1000 times is further off than before, since the reference run became cheaper than the solver did.

## The table set

CI predicts 30 tables (five victim cells, three receiver pins, two polarities). Each holds 5 slews by 23 pairs of L and Lc with Lc ≤ L, at 5 temperatures, so 575 points, and the set holds 17,250 points. We time every point of the two baseline tables (1150 points) on one thread and scale by the count.

| solver | per point | 17,250 points on one core | on two cores |
|---|---|---|---|
| before | 75.6 ms | 21.7 min | 10.9 min |
| now | 4.24 ms | 73 s | 37 s |
| ngspice, one run a point | 2.539 s | 12.2 h | 6.1 h |

The set costs 598 times less than the ngspice runs it replaces.

## Results did not move

The peaks and widths at the fixed points (slew, L, Lc of 100 ps, 900, 600 µm and 200 ps, 1000, 800 µm, both polarities, 125 °C and 25 °C) agree with the old solver to the last printed digit, 0.1 µV and 0.1 fs. The Newton iterations per point fell from between 6337 and 8122 to between 4244 and 4289.

Over the whole grid of both baseline tables, all 1150 peaks and widths are the same to the 8 significant digits of the table files, and 3 of the 1150 V_TICN values differ in their last digit.

## Runs

| numbers | command |
|---|---|
| one point, table set per point, ngspice, ratios | `taskset -c 7 build/solver/bin/aglitch_benchmark --config=build/baseline/config.toml --tables=build/baseline/tables --set=config/aglitch.toml --benchmark_repetitions=5` |
| the same from the stored state, at acbf7b6 | `taskset -c 7 build/bin/aglitch_benchmark --benchmark_repetitions=5`, with config/aglitch.toml and build/characterise |
| solver of commit f7a5e99 | its own bench/solver_benchmark.cpp built from that commit, `taskset -c 7 aglitch_benchmark --benchmark_repetitions=5 --benchmark_filter=solver_point`, with the baseline configuration and tables in place of config/aglitch.toml and build/characterise |
| table set per point, before and now | `taskset -c 7 aglitch predict --config build/baseline/config.toml --tables build/baseline/tables --jobs 1`, the previous binary (87.0 s) and this one (4.92 s), one run each |
| fixed points | build/baseline/src/peaks.cpp linked against each core library, on the same configuration and tables |

The benchmark reads config/aglitch.toml and build/characterise unless it is given `--config` and `--tables` (or AGLITCH_BENCHMARK_CONFIG and AGLITCH_BENCHMARK_TABLES). `--set` names the configuration whose table set is counted. The ngspice time includes writing the run folder and reading the waveform, and each ngspice run has one thread.
