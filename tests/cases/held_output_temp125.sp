* held output Q of sg13g2_dfrbp_1, held high, heated by .temp 125 alone

* MODELS
* found through the sourcepath of the kit's .spiceinit
.lib cornerMOSlv.lib mos_tt
.temp 125
.param vdd=1.2
.include sg13g2_stdcell.spice

* SOURCES
* D is clocked in on the rising edge at 0.2 ns. Q is buffered and does not feed the loop,
* so holding it at VDD/2 from the start leaves the state as it is clocked in.
vsupply vdd 0 {vdd}
vreset reset_b 0 {vdd}
vdata d 0 {vdd}
vclock clk 0 pulse(0 {vdd} 0.2n 20p 20p 0.5n 100n)
vq q 0 dc 0.6

* DEVICE
xcell q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1

* ANALYSIS
.control
set num_threads=1
tran 10p 3n
meas tran source_current find i(vq) at=3n
.endc

.end
