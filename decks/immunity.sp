* noise immunity of {{cell}} {{row}}, {{temperature}} C, {{width}} ps wide and {{height}} mV high

* MODELS
{{header}}
* CELLS
{{cells}}
* SUPPLIES
.option num_threads=1
vsupply vdd 0 {vdd}
.meas tran supply FIND v(vdd) AT=0

{{states}}
* ANALYSIS
.tran 1p {{stop}} 0 {{step}}

.end
