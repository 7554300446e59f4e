* second run of one {{kind}} constraint of the slow slice: three sg13g2_dfrbp_1, D and CLK slews of {{slew}} s, 125 C

* MODELS
.lib {{corner_library}} mos_ss
.include {{netlist}}
.temp 125
.param vdd=1.08
.option num_threads=1

* PARAMETERS
* Each copy's D leaves the stored level at its first time and comes back at its second, both 50 % crossings.
* A second time past the end of the run keeps D at the new level.
.param stored={{stored}}
.param slew={{slew}}
.param ramp={slew / 0.6}
.param store=0.5n
.param edge=5n
.param judged={edge + 1n}
.param late={judged - 0.1n}
.param reference_first={{reference_first}}
.param reference_second={{reference_second}}
.param committed_first={{committed_first}}
.param committed_second={{committed_second}}
.param short_first={{short_first}}
.param short_second={{short_second}}
.param from={stored * vdd}
.param to={vdd - stored * vdd}

* SUPPLIES
VDD vdd 0 {vdd}
VRESET_B reset_b 0 {vdd}

* STIMULUS
* The first clock pulse stores D's starting level, the second rising edge is the one measured.
VCLK clk 0 PWL(0 0 {store - ramp / 2} 0 {store + ramp / 2} {vdd} {store + 1n - ramp / 2} {vdd} {store + 1n + ramp / 2} 0
+ {edge - ramp / 2} 0 {edge + ramp / 2} {vdd})
VD_REFERENCE d_reference 0 PWL(0 {from} {reference_first - ramp / 2} {from} {reference_first + ramp / 2} {to}
+ {reference_second - ramp / 2} {to} {reference_second + ramp / 2} {from})
VD_COMMITTED d_committed 0 PWL(0 {from} {committed_first - ramp / 2} {from} {committed_first + ramp / 2} {to}
+ {committed_second - ramp / 2} {to} {committed_second + ramp / 2} {from})
VD_SHORT d_short 0 PWL(0 {from} {short_first - ramp / 2} {from} {short_first + ramp / 2} {to}
+ {short_second - ramp / 2} {to} {short_second + ramp / 2} {from})

* DEVICES
* Q and Q_N carry 1 fF, the smallest load of the grid, as the constraint probes of the slice do. The sentinels cross at
* late when Q never does, so every crossing measure has a value.
XREFERENCE q_reference q_n_reference clk d_reference reset_b vdd 0 sg13g2_dfrbp_1
XCOMMITTED q_committed q_n_committed clk d_committed reset_b vdd 0 sg13g2_dfrbp_1
XSHORT q_short q_n_short clk d_short reset_b vdd 0 sg13g2_dfrbp_1
CQ_REFERENCE q_reference 0 1f
CQ_N_REFERENCE q_n_reference 0 1f
CQ_COMMITTED q_committed 0 1f
CQ_N_COMMITTED q_n_committed 0 1f
CQ_SHORT q_short 0 1f
CQ_N_SHORT q_n_short 0 1f
BSENTINEL_REFERENCE sentinel_reference 0 V = v(q_reference) + (1 - 2 * stored) * 2 * vdd * u(time - late)
BSENTINEL_COMMITTED sentinel_committed 0 V = v(q_committed) + (1 - 2 * stored) * 2 * vdd * u(time - late)
BSENTINEL_SHORT sentinel_short 0 V = v(q_short) + (1 - 2 * stored) * 2 * vdd * u(time - late)

* ANALYSIS
.tran 1p {judged + 10p} 0 1p

* MEASUREMENTS
.meas tran q_stored_reference FIND v(q_reference) AT={edge - ramp}
.meas tran q_stored_committed FIND v(q_committed) AT={edge - ramp}
.meas tran q_stored_short FIND v(q_short) AT={edge - ramp}
.meas tran clock_middle WHEN v(clk)={vdd / 2} RISE=2
.meas tran cross_reference WHEN v(sentinel_reference)={vdd / 2} CROSS=1 TD={edge - ramp}
.meas tran cross_committed WHEN v(sentinel_committed)={vdd / 2} CROSS=1 TD={edge - ramp}
.meas tran cross_short WHEN v(sentinel_short)={vdd / 2} CROSS=1 TD={edge - ramp}
.meas tran delay_reference PARAM='cross_reference - clock_middle'
.meas tran delay_committed PARAM='cross_committed - clock_middle'
.meas tran delay_short PARAM='cross_short - clock_middle'
.meas tran q_final_reference FIND v(q_reference) AT={judged}
.meas tran q_final_committed FIND v(q_committed) AT={judged}
.meas tran q_final_short FIND v(q_short) AT={judged}

.end
