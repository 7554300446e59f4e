* coupled Metal3 net, stored state of {{group}} from {{title}}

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

* RECEIVERS, EACH STORING Q EQUAL TO ITS D
{{receiver_sources}}
{{receivers}}

* COUPLED METAL3 NET
.model rwire r tnom={{tnom}}
{{network}}

* ANALYSIS
* The run keeps only its last time point, just before the event, and prints every node there for the decks of the
* group's points
.control
tran {{step}} {{stop}} {{kept_from}} {{max_step}}
set numdgt=17
print all
.endc
.end
