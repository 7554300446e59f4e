* ARC {{probe}}: {{described}}
vdd_{{probe}} vdd_{{probe}} 0 {vdd}
{{sources}}
{{instance}}
{{loads}}
.meas tran delay_{{probe}} TRIG v({{input}}) VAL={{input_threshold}} {{input_edge}}=1 TD={{from}} TARG v({{output}}) VAL={{output_threshold}} {{output_edge}}=1 TD={{from}}
.meas tran slew_{{probe}} TRIG v({{output}}) VAL={{slew_start}} {{output_edge}}=1 TD={{from}} TARG v({{output}}) VAL={{slew_end}} {{output_edge}}=1 TD={{from}}
.meas tran charge_{{probe}} INTEG i(vdd_{{probe}}) FROM={{from}} TO={{to}}

