* noise immunity of {{cell}} {{row}}, {{temperature}} C, {{count}} glitches in one run

* MODELS
{{header}}
* CELLS
{{cells}}
* SUPPLIES
.option num_threads=1
vsupply vdd 0 {vdd}

{{states}}
* STORED STATE
{{stored}}

* ANALYSIS
{{analysis}}

.end
