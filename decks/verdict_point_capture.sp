* GLITCH ALONE
{{begin_glitch}}
tran {{step}} {{glitch_stop}} 0 {{max_step}}
meas tran receiver_before find v({{probe}}) at={{before}}
meas tran stored_before find v({{stored}}) at={{before}}
wrdata glitch.txt v({{probe}})
* The glitch ends at half height where glitch::measure ends it, between the first time point after the peak that lies
* below half of it and the point before
let departure = {{departure}}
let index = vector(length(time))
let after = time ge {{from}}
let peak = vecmax(departure * after)
let top = vecmin(index + (1 - after * (departure ge peak)) * length(time))
let below = (index gt top) * (departure lt peak / 2)
let fall = vecmin(index + (1 - below) * length(time))
let glitch_end = time[fall - 1] + (peak / 2 - departure[fall - 1]) * (time[fall] - time[fall - 1]) / (departure[fall] - departure[fall - 1])
let capture = glitch_end + {{alignment}}
let judged = capture + {{half_edge}} + {{settle}}
let excursion_to = {{excursion_to}}
print peak glitch_end capture judged
* The receiver's clock gains the capturing edge, and the times that judge Q outlive this plot as variables
let capture_pwl = vector({{count}})
{{capture_points}}alter @vreceiver_clock[pwl] = capture_pwl
set excursion_to = $&excursion_to
set judged = $&judged
{{tag_glitch}}destroy all

* GLITCH AND CAPTURING EDGE
{{begin_capture}}
tran {{step}} {{stop}} 0 {{max_step}}
meas tran excursion max v(excursion) from={{from}} to=$excursion_to
meas tran final find v({{stored}}) at=$judged
{{tag_capture}}destroy all
