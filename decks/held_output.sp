* held output {{output}} of {{cell}}, {{polarity}}, {{temperature}} C, pass {{pass}}

* MODELS
{{header}}
* CELLS
{{cells}}
* SOURCES
* The state is clocked in through the data pin, never set by a reset or set pin. The clock or gate pulses once from
* its idle level to the other and back, so a flop captures on its edge and a latch opens and then closes. The output
* is buffered and does not feed the loop, so the source that holds it at its rail cannot upset the state.
vsupply vdd 0 {vdd}
vdata {{data}} 0 {{data_level}}
vclock {{clock}} 0 {{clock_pulse}}
{{inputs}}
vheld {{output}} 0 dc {{held}} ac 1

* DEVICE
{{instance}}

* STATE FROM PASS 1
{{nodeset}}

* ANALYSIS
.control
set num_threads=1
let pass = {{pass}}
if pass = 1
  * clock the state in and print the final internal node voltages
  tran 10p {{settle}}
  foreach node {{nodes}}
    meas tran state_$node find v(xcell.$node) at={{settle}}
  end
else
  * sweep the output from the clocked state, then one ac analysis at each voltage, each a tagged iteration
  {{sweep_begin}}
  dc vheld {{low}} {{high}} {{step}}
  let k = 0
  while k < length(v({{output}}))
    let voltage = v({{output}})[k]
    let current = -1*i(vheld)[k]
    echo "current_row $&voltage $&current"
    let k = k + 1
  end
  {{sweep_tag}}
  destroy all

  * Each ac analysis starts from .nodeset, and its operating point current is echoed to show the state held.
  * destroy all keeps the loop fast, since every plot left in memory slows the next analysis.
  let iteration = 1
  foreach voltage {{voltages}}
    let iteration = iteration + 1
    {{begin}}
    alter vheld dc = $voltage
    op
    let current = -1*i(vheld)
    set op_current = "$&current"
    ac lin 1 {{frequency}} {{frequency}}
    let capacitance = -1*imag(i(vheld))/(2*pi*{{frequency}})
    echo "capacitance_row $voltage $op_current $&capacitance"
    {{tag}}
    destroy all
  end
end
.endc

.end
