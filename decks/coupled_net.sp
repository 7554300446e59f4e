* coupled Metal3 net, {{title}}

* MODELS AND CELLS
{{header}}
{{cells}}
.option num_threads=1

* SUPPLIES
vsupply vdd 0 {vdd}

* VICTIM DRIVER, ITS SOURCES AT THEIR LEVELS AT THE EVENT
{{victim_sources}}
{{victim}}

* AGGRESSOR DRIVER
vaggressor aggressor_input 0 pwl({{aggressor_input}})
{{aggressor}}

* RECEIVERS, EACH HOLDING Q EQUAL TO ITS D
{{receiver_sources}}
{{receivers}}

* COUPLED METAL3 NET
.model rwire r tnom={{tnom}}
{{network}}

* STATE STORED BY THE GROUP'S STORE RUN
{{nodeset}}

* ANALYSIS
.control
tran {{step}} {{stop}} 0 {{max_step}}
meas tran receiver_before find v({{probe}}) at={{before}}
meas tran receiver_highest max v({{probe}}) from={{from}} to={{stop}}
meas tran receiver_lowest min v({{probe}}) from={{from}} to={{stop}}
meas tran stored_before find v({{stored}}) at={{before}}
meas tran stored_highest max v({{stored}}) from={{from}} to={{stop}}
meas tran stored_lowest min v({{stored}}) from={{from}} to={{stop}}
set wr_singlescale
set numdgt=10
wrdata glitch.txt v({{probe}})
.endc
.end
