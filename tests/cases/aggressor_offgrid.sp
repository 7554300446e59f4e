* sg13g2_buf_8 driving a lumped load from an input ramp of 137 ps, 20 to 80 %

* MODELS
{{header}}
.include sg13g2_stdcell.spice
.option num_threads=1

* SOURCES
vsupply vdd 0 {vdd}
vinput input 0 pwl(0 0 {{event}} 0 {{edge_end}} {vdd})

* DEVICE
xbuffer output input vdd 0 sg13g2_buf_8
cload output 0 {{load}}

* ANALYSIS
.control
tran 0.5p 1n 0 1p
meas tran output_final find v(output) at=1n
set wr_singlescale
wrdata output.txt v(output)
.endc

.end
