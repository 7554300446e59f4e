# Solver against ngspice, one glitch point

We time one glitch point of our solver and one ngspice run of the same coupled net with the Google Benchmark target aglitch_benchmark. The point lies off every grid, at sg13g2_dfrbp_1 held low driving its own D pin, slew 137 ps, L = 900 µm, Lc = 600 µm and 125 °C. Both run on one core, each ngspice run with one thread. This is a record, not a CI gate.

| run | time | peak at the receiver |
|---|---|---|
| solver, 4000 steps of 0.5 ps, 6765 Newton iterations | 156 ms | 537.6 mV |
| ngspice, coupled_net.sp at transistor level, 4.5 ns | 7.34 s | 538.8 mV |
| ratio | 47 | |

The solver is slower than the few milliseconds a point that the design expected. Each of its 4000 fixed steps takes one or two Newton iterations, and each iteration factors a dense 27 by 27 matrix with Eigen's partial-pivoting LU, which takes most of the time. The 460 points of the two glitch tables took 14 s in the run `aglitch predict --jobs 6`. At 7.3 s a point, the same points would take about 56 minutes of ngspice on one core.

The times come from the run `taskset -c 3 build/bin/aglitch_benchmark` on the tables of `aglitch characterise` with the default configuration. The ngspice time includes writing its run folder and reading its waveform.
