* timed path of the coupled net, {{title}}

* MODELS AND CELLS
* The header sets the slice's corner and its temperature, and nothing below heats a device or a resistor further.
{{header}}
{{cells}}
.option num_threads=1

* SUPPLIES
vsupply vdd 0 {vdd}

* CLOCK, DATA AND HELD INPUTS
* The first clock edge stores Q low, the second launches a rising Q and the third a falling Q.
vclock clk 0 pwl({{clock}})
vdata d 0 pwl({{data}})
vreset reset_b 0 {vdd}
vaggressor aggressor_in 0 0

* CELLS OF THE PATH
{{instances}}

* COUPLED METAL3 NET
* Each resistor is its line's value at the corner's temperature, with no temperature coefficient.
{{network}}

* ANALYSIS
* Each arrival runs from the clock's crossing of the library's input threshold to the crossing of its output threshold
* at capture:D.
.control
tran {{step}} {{stop}} 0 {{step}}
meas tran arrival_rise trig v(clk) val={{clock_threshold}} rise=1 td={{rise_from}} targ v({{receiver}}) val={{rise_threshold}} rise=1 td={{rise_from}}
meas tran arrival_fall trig v(clk) val={{clock_threshold}} rise=1 td={{fall_from}} targ v({{receiver}}) val={{fall_threshold}} fall=1 td={{fall_from}}
meas tran receiver_before_rise find v({{receiver}}) at={{rise_launch}}
meas tran receiver_before_fall find v({{receiver}}) at={{fall_launch}}
meas tran receiver_at_stop find v({{receiver}}) at={{stop}}
meas tran aggressor_highest max v({{aggressor}}) from=0 to={{stop}}
meas tran aggressor_lowest min v({{aggressor}}) from=0 to={{stop}}
.endc
.end
