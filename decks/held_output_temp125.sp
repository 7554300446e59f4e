* held output Q of sg13g2_dfrbp_1, held low and held high, heated by .temp 125 alone

* MODELS
{{header}}
* This line follows the header so that it wins over the header's ambient.
.temp 125
* CELLS
{{cells}}
* SOURCES
* The state is clocked in through D as in held_output.sp, with Q at its rail. After the state has settled,
* each copy moves its Q to one bias point. Q is buffered and does not feed the loop.
vsupply vdd 0 {vdd}
vreset reset_b 0 {vdd}
vlow dlow 0 0
vhigh dhigh 0 {vdd}
vclock clk 0 pulse(0 {vdd} 0.2n 20p 20p 0.5n 100n)

vlow1 qlow1 0 pwl(0 0 3n 0 3.02n 0.3)
vlow2 qlow2 0 pwl(0 0 3n 0 3.02n 0.6)
vlow3 qlow3 0 pwl(0 0 3n 0 3.02n 0.9)
vhigh1 qhigh1 0 pwl(0 {vdd} 3n {vdd} 3.02n 0.3)
vhigh2 qhigh2 0 pwl(0 {vdd} 3n {vdd} 3.02n 0.6)
vhigh3 qhigh3 0 pwl(0 {vdd} 3n {vdd} 3.02n 0.9)

* DEVICES
xlow1 qlow1 qnlow1 clk dlow reset_b vdd 0 sg13g2_dfrbp_1
xlow2 qlow2 qnlow2 clk dlow reset_b vdd 0 sg13g2_dfrbp_1
xlow3 qlow3 qnlow3 clk dlow reset_b vdd 0 sg13g2_dfrbp_1
xhigh1 qhigh1 qnhigh1 clk dhigh reset_b vdd 0 sg13g2_dfrbp_1
xhigh2 qhigh2 qnhigh2 clk dhigh reset_b vdd 0 sg13g2_dfrbp_1
xhigh3 qhigh3 qnhigh3 clk dhigh reset_b vdd 0 sg13g2_dfrbp_1

* ANALYSIS
.control
set num_threads=1
tran 10p 4n

* the current into Q of each copy at the end, after its bias step has settled
meas tran low1_voltage find v(qlow1) at=4n
meas tran low1_source find i(vlow1) at=4n
let current = -1*low1_source
echo "held_low_row $&low1_voltage $&current"
meas tran low2_voltage find v(qlow2) at=4n
meas tran low2_source find i(vlow2) at=4n
let current = -1*low2_source
echo "held_low_row $&low2_voltage $&current"
meas tran low3_voltage find v(qlow3) at=4n
meas tran low3_source find i(vlow3) at=4n
let current = -1*low3_source
echo "held_low_row $&low3_voltage $&current"

meas tran high1_voltage find v(qhigh1) at=4n
meas tran high1_source find i(vhigh1) at=4n
let current = -1*high1_source
echo "held_high_row $&high1_voltage $&current"
meas tran high2_voltage find v(qhigh2) at=4n
meas tran high2_source find i(vhigh2) at=4n
let current = -1*high2_source
echo "held_high_row $&high2_voltage $&current"
meas tran high3_voltage find v(qhigh3) at=4n
meas tran high3_source find i(vhigh3) at=4n
let current = -1*high3_source
echo "held_high_row $&high3_voltage $&current"
.endc

.end
