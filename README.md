# aglitch

aglitch characterises IHP SG13G2 sequential cells for hot-corner crosstalk. A victim net runs from the output of a flop or latch (sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1 or sg13g2_dllrq_1) to the D, CLK or RESET_B pin of sg13g2_dfrbp_1, beside an aggressor net driven by sg13g2_buf_8 on Metal3. A few ngspice runs per cell give current and charge tables for the victim driver, both stages of the aggressor and the receiver pin. Our own MNA transient solver then plays the coupled RC network against those tables and predicts the glitch at the receiver from 25 °C to 125 °C, with the victim side heated. The figures are the glitch peak, its width and V_TICN = V_xtalk(125 °C) − V_xtalk(25 °C). ngspice judges each prediction at transistor level on points that no table saw.

The method is described in doc/method.md, and the findings of its design reviews in doc/design_review.rst.

## Running it

Two commands do all the set-up on a fresh Debian machine, installing the packages that are missing and building the project. The first runs the main job on the default configuration (config/aglitch.toml), and the second passes the unit tests.

```
bash tools/main.sh
bash tools/test.sh
```

The main job runs `aglitch wire`, `characterise`, `predict`, `validate`, `study`, `immunity`, `playback`, `liberty`, `spef` and `verdict` in turn. Tables and run folders go under build/, the noise immunity Liberty files under liberty/immunity, and the short reports under reports/. The noise immunity curves take about half an hour on six cores.

| command | what it does |
|---|---|
| `aglitch wire` | Metal3 per-unit-length values, the recomputed Table 2 of the reference paper and the kit's cell check, in reports/wire.md |
| `aglitch characterise` | held-output, aggressor-stage and receiver-pin tables from ngspice, under build/characterise |
| `aglitch predict` | 30 glitch tables (cell, receiver pin, polarity) over slew, L, Lc and temperature under build/glitch, with one slice of each in reports/glitch_slice.md |
| `aglitch validate` | unseen points against ngspice at transistor level, with the worst errors and histograms in reports/accuracy.md |
| `aglitch validate --points heating` | the point of [validation.heating_point] alone, the drawn point of the largest ngspice V_TICN of sg13g2_dfrbp_1 D held low, in reports/heating_point.md |
| `aglitch immunity` | noise immunity curves of the data, clock, clear and preset pins of the five victims at 25 and 125 °C, written as liberty/immunity/CELL_tt_1p20V_TC.lib, with reports/immunity.md |
| `aglitch playback` | the written curves played back in ngspice 5 % below and above, at every grid width and between each pair |
| `aglitch liberty` | the hot-corner Liberty slice of the five victims, sg13g2_buf_8, sg13g2_inv_1 and sg13g2_nand2b_1 at the kit's slow corner, 1.08 V and 125 °C, on the index grid of config/liberty_grid.toml, written as liberty/sg13g2_aglitch_slow_1p08V_125C.lib |
| `aglitch liberty --refine` | the same, choosing the side states and refining the index grid afresh, and writing them to config/liberty_grid.toml |
| `aglitch liberty --points` | each arc of [liberty.point] run in ngspice at a converged step and compared with the slice between its grid points, printing figures for signoff's bench arc_points, with reports/liberty_points.md |
| `aglitch spef` | the coupled net of a given L and Lc as SPEF for OpenSTA, every resistor at 125 °C by default, as sta/coupled_net_1000_600.spef |
| `aglitch spef --timed-path` | the timed path of each net of [timed_path] in OpenSTA and in ngspice at the slice's corner, with reports/timed_path.md |
| `aglitch verdict` | every point of the 30 glitch tables judged safe, hot only, both or immune against the receiver's noise immunity curves at 25 and 125 °C, with the marginal band, in reports/verdict.md |
| `aglitch verdict --choose-points` | the fixed list of points for the transistor-level check, written to config/verdict_points.toml |
| `aglitch verdict --check` | each listed point run in ngspice at 25 and 125 °C with the receiver in its most sensitive states, counting the points where it upsets otherwise than the verdict says, in reports/verdict_check.md |
| `aglitch study` | the cases of the reference paper's Table 4 on the kit (5X, 10X and 20X as sg13g2_buf_4, _8 and _16, 1X and 2X as sg13g2_dfrbp_1 and _2, the 3X cases not reproduced), the paper's values beside ours and the sign of each trend, in reports/table4.md, and with `--check` two cases in ngspice against the glitch bounds |

Each command takes `--help`. ngspice runs use `--jobs` workers, the core count by default, and one thread each.

## Tools it needs

The machine provides these, and tools/setup.sh checks each for presence and version before it builds.

- ngspice 45, the reference simulator.
- The IHP SG13G2 kit under $PDK_ROOT, with PDK=ihp-sg13g2. The kit's .spiceinit is copied beside every deck.
- OpenSTA (`sta`) and Yosys. OpenSTA reads each noise immunity file and Yosys maps a small design of flops and latches with them (tools/check_immunity_liberty.sh, run by the tests). Yosys also maps a design of flops and latches onto the Liberty slice alone (tools/check_slice_mapping.sh). A flop with asynchronous clear and preset maps onto sg13g2_sdfbbp_1 through our techmap synth/map_clear_preset.v. OpenSTA also times a path through the coupled net's SPEF and the slice (sta/timed_path.tcl).
- Icarus Verilog 13, which simulates each mapped design against its RTL with the kit's Verilog cell models (tools/check_mapped_simulation.py).
- `signoff`, the project's sign-off. We write, wrap or test none of the checks it makes. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The build uses CMake, Eigen 3.4, Boost (program_options, Math, Histogram), toml++, GoogleTest and Google Benchmark from Debian's packages. It never uses -march=native.

## Sign-off

`signoff run signoff/aglitch.toml` runs the project's benches through signoff's checks. signoff/aglitch.limits.toml holds the specification's part, which is the kind, kit, corner and the bound of every [[spec]] row. `signoff run signoff/slice.toml` judges the Liberty slice at the kit's slow corner with signoff's logic, liberty, arcs and reference checks, and holds the CI sample to the committed slice. Its limits file signoff/slice.limits.toml holds the slow_hot corner. Whatever is not built or not met yet stands in signoff/pending, one row each with its reason. CI (.ci/run) fails when signoff fails or when that list holds a row of an accuracy gate.
