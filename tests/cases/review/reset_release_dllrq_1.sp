* sg13g2_dllrq_1 open latch, held in reset, full-rail release glitch on RESET_B

* MODELS
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include sg13g2_dllrq_1_heated.spice

* PARAMETERS
.param vdd=1.2
.param trise=0
.param width=100p
.param height={vdd}
.param start=2n
.param edge=10p
.param settle=2n
.param settled={start + width + edge + settle}
.param rail=0
.temp 25
.option num_threads=1

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* STIMULUS
* D rises with the gate open so Q goes high, then RESET_B clears it to low.
VGATE_N gate_n 0 0
VD d 0 PWL(0 0 0.3n 0 {0.3n + edge} {vdd})
VRESET_B reset_b 0 PWL(0 {vdd} 1.2n {vdd} {1.2n + edge} 0
+ {start} 0 {start + edge} {height} {start + width} {height} {start + width + edge} 0)

* DEVICE
X1 q d gate_n reset_b vdd vss sg13g2_dllrq_1_heated trise={trise}

* ANALYSIS
.tran 1p {settled + 10p} 0 2p

* MEASUREMENTS
.meas tran q_set FIND v(q) AT=1.1n
.meas tran q_cleared FIND v(q) AT={start - 0.1n}
.meas tran excursion MAX par('abs(v(q) - rail)') FROM={start} TO={settled}
.meas tran q_final FIND v(q) AT={settled}
.meas tran upset PARAM='(excursion > 0.1*vdd) || (abs(q_final - rail) > vdd/2)'


.end
