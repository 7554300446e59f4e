* LEAKAGE {{probe}}: {{described}}
vdd_{{probe}} vdd_{{probe}} 0 {vdd}
{{sources}}
{{instance}}
{{loads}}
.meas tran leakage_{{probe}} AVG i(vdd_{{probe}}) FROM={{from}} TO={{to}}

