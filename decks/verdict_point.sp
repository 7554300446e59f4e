* verdict check, {{title}}

* MODELS AND CELLS
{{header}}
{{cells}}
.option num_threads=1

* SUPPLIES
vsupply vdd 0 {vdd}

* VICTIM DRIVER, STATE CLOCKED IN
{{victim_sources}}
{{victim}}

* AGGRESSOR DRIVER
vaggressor aggressor_input 0 pwl({{aggressor_input}})
{{aggressor}}

* RECEIVER OF THE VICTIM'S NET
* {{described}}
{{receiver_sources}}
{{receiver}}
* Q's departure from its stored rail
bexcursion excursion 0 v = abs(v({{stored}}) - {{rail}})

* RECEIVER OF THE AGGRESSOR'S NET
{{aggressor_receiver}}

* COUPLED METAL3 NET
.model rwire r tnom={{tnom}}
{{network}}

* STATE STORED BY THE STORE RUN OF THE POINT'S HISTORY
{{nodeset}}

* ANALYSIS
.control
set numdgt=17
set wr_singlescale
{{analysis}}
quit
.endc
.end
