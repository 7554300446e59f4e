* sg13g2_dfrbp_1 with CLK low and D opposite to Q, rising glitch on CLK

* MODELS
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include sg13g2_dfrbp_1_heated.spice

* PARAMETERS
.param vdd=1.2
.param trise=0
.param stored=0
.param width=100p
.param height={vdd}
.param start=2n
.param edge=10p
.param settle=2n
.param settled={start + width + edge + settle}
.param rail={stored*vdd}
.temp 25
.option num_threads=1

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0

* STIMULUS
* A clock edge stores D = stored, then D turns to the opposite level with CLK low.
VRESET_B reset_b 0 {vdd}
VD d 0 PWL(0 {stored*vdd} 1.2n {stored*vdd} {1.2n + edge} {(1 - stored)*vdd})
VCLK clk 0 PWL(0 0 0.3n 0 {0.3n + edge} {vdd} 0.8n {vdd} {0.8n + edge} 0
+ {start} 0 {start + edge} {height} {start + width} {height} {start + width + edge} 0)

* DEVICE
X1 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1_heated trise={trise}

* ANALYSIS
.tran 1p {settled + 10p} 0 2p

* MEASUREMENTS
.meas tran q_stored FIND v(q) AT={start - 0.1n}
.meas tran excursion MAX par('abs(v(q) - rail)') FROM={start} TO={settled}
.meas tran q_final FIND v(q) AT={settled}
.meas tran upset PARAM='(excursion > 0.1*vdd) || (abs(q_final - rail) > vdd/2)'

.end
