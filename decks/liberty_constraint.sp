* CONSTRAINT {{probe}}: {{described}}
vdd_{{probe}} vdd_{{probe}} 0 {vdd}
{{sources}}
{{instance}}
{{loads}}
* The sentinel crosses at {{late}} s when the output never does, so the measure always has a value.
bsentinel_{{probe}} sentinel_{{probe}} 0 v = v({{output}}) {{sentinel}}
.meas tran cross_{{probe}} WHEN v(sentinel_{{probe}})={{output_threshold}} {{output_edge}}=1 TD={{from}}
.meas tran final_{{probe}} FIND v({{output}}) AT={{judged}}
.meas tran excursion_{{probe}} MAX par('abs(v({{output}}) - {{rail}})') FROM={{from}} TO={{judged}}

