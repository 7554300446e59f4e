* second run of one noise immunity height: sg13g2_dfrbp_1 CLK held low, Q high and D low, rising CLK glitch, 125 C

* MODELS
{{header}}
{{cells}}

* PARAMETERS
.param width={{width}}
.param height={{height}}
.param start=1.2n
.param edge=10p
.param settled={start + width + edge + 2n}
.option num_threads=1

* SUPPLIES
VDD vdd 0 {vdd}

* STIMULUS
* A clock pulse stores D = 1, then D falls with CLK low before the glitch.
VRESET_B reset_b 0 {vdd}
VD d 0 PWL(0 {vdd} 0.6n {vdd} {0.6n + edge} 0)
VCLK clk 0 PWL(0 0 0.2n 0 {0.2n + edge} {vdd} 0.5n {vdd} {0.5n + edge} 0
+ {start} 0 {start + edge} {height} {start + width} {height} {start + width + edge} 0)

* DEVICES
* The cell under test is heated on every device. Q drives the D pin of an unheated sg13g2_dfrbp_1.
X1 q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1_heated trise=100
XLOAD load_q load_q_n 0 q vdd vdd 0 sg13g2_dfrbp_1

* ANALYSIS
.tran 1p {settled + 10p} 0 2p

* MEASUREMENTS
.meas tran q_stored FIND v(q) AT={start - 0.1n}
.meas tran excursion MAX par('abs(v(q) - vdd)') FROM={start} TO={settled}
.meas tran q_final FIND v(q) AT={settled}

.end
