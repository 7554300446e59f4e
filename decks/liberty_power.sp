* POWER {{probe}}: {{described}}
vdd_{{probe}} vdd_{{probe}} 0 {vdd}
{{sources}}
{{instance}}
{{loads}}
.meas tran rise_charge_{{probe}} INTEG i(vdd_{{probe}}) FROM={{rise_from}} TO={{rise_to}}
.meas tran fall_charge_{{probe}} INTEG i(vdd_{{probe}}) FROM={{fall_from}} TO={{fall_to}}

