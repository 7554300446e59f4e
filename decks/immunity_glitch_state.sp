* {{state}}: Q at time 0, the largest departure at a time point of the window, as .meas MAX takes it (a point
* outside counts as 0, which no departure undercuts), and Q at the judged time between the time points on either
* side, as .meas FIND AT
let start_{{state}}_{{glitch}} = v({{output}})[0]
let window = (time ge {{from}}) and (time le {{to}})
let excursion_{{state}}_{{glitch}} = vecmax(v(excursion_{{state}}) * window)
let after = vecmin(index + (time lt {{judged}}) * length(time))
let final_{{state}}_{{glitch}} = v({{output}})[after-1] + ({{judged}} - time[after-1]) * (v({{output}})[after] - v({{output}})[after-1]) / (time[after] - time[after-1])
