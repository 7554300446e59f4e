* {{title}}

* MODELS
{{header}}
* CELLS
{{cells}}
.option num_threads=1

{{probes}}
* ANALYSIS
.tran 1p {{stop}} 0 {{step}}

.end
