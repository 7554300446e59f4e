* sg13g2_sdfbbp_1 with RESET_B and SET_B both low, entered from set and from reset, with CLK low and high

* MODELS
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

* PARAMETERS
.param vdd=1.2
.param data=0
.param edge=20p
.temp 25
.option num_threads=1

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* STIMULUS
* SET_B alone sets Q, then RESET_B joins it. After a clock pulse SET_B lets go, so RESET_B alone
* clears Q, and SET_B joins it again. Each held state is read 0.9 ns after its last edge.
VD d 0 {data*vdd}
VSCD scd 0 0
VSCE sce 0 0
VCLK clk 0 PWL(0 0 2.5n 0 {2.5n + edge} {vdd} 3.5n {vdd} {3.5n + edge} 0
+ 6n 0 {6n + edge} {vdd})
VSET_B set_b 0 PWL(0 {vdd} 0.5n {vdd} {0.5n + edge} 0 4n 0 {4n + edge} {vdd} 5n {vdd} {5n + edge} 0)
VRESET_B reset_b 0 PWL(0 {vdd} 1.5n {vdd} {1.5n + edge} 0)

* DEVICE
X1 q q_n clk d reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1

* ANALYSIS
.tran 1p 7n 0 5p

* MEASUREMENTS
.meas tran q_set_only FIND v(q) AT=1.4n
.meas tran q_n_set_only FIND v(q_n) AT=1.4n
.meas tran q_both_from_set_clk_low FIND v(q) AT=2.4n
.meas tran q_n_both_from_set_clk_low FIND v(q_n) AT=2.4n
.meas tran q_both_from_set_clk_high FIND v(q) AT=3.4n
.meas tran q_n_both_from_set_clk_high FIND v(q_n) AT=3.4n
.meas tran q_reset_only FIND v(q) AT=4.9n
.meas tran q_n_reset_only FIND v(q_n) AT=4.9n
.meas tran q_both_from_reset_clk_low FIND v(q) AT=5.9n
.meas tran q_n_both_from_reset_clk_low FIND v(q_n) AT=5.9n
.meas tran q_both_from_reset_clk_high FIND v(q) AT=6.9n
.meas tran q_n_both_from_reset_clk_high FIND v(q_n) AT=6.9n
.meas tran q_both_min MIN v(q) FROM=1.6n TO=4n
.meas tran q_n_both_max MAX v(q_n) FROM=1.6n TO=4n
.meas tran q_both_again_min MIN v(q) FROM=5.2n TO=7n
.meas tran q_n_both_again_max MAX v(q_n) FROM=5.2n TO=7n

.end
