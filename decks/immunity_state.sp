* STATE {{state}}
* {{described}}
{{sources}}
{{instance}}
{{load}}
.meas tran excursion_{{state}} MAX par('abs(v({{output}}) - {{rail}})') FROM={{from}} TO={{to}}
.meas tran final_{{state}} FIND v({{output}}) AT={{judged}}

