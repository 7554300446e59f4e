* receiver pin {{pin}} of {{cell}}, {{temperature}} C, pass {{pass}}

* MODELS
{{header}}
* CELLS
{{cells}}
* SOURCES
* Pass 1 stores the state by one pulse of the clock while every input holds its level, also where the clock is the
* swept pin, and then moves the swept pin to the first voltage of the sweep. The outputs stay open.
vsupply vdd 0 {vdd}
vdata {{data}} 0 {{data_source}}
vclock {{clock}} 0 {{clock_source}}
vreset {{reset}} 0 {{reset_source}}
{{inputs}}

* DEVICE
{{instance}}

* STATE
{{nodeset}}

* ANALYSIS
.control
set num_threads=1
let pass = {{pass}}
if pass = 1
  * store the state and print the final internal node and output voltages
  tran 10p {{settle}}
  foreach node {{nodes}}
    meas tran state_$node find v(xcell.$node) at={{settle}}
  end
  foreach node {{outputs}}
    meas tran output_$node find v($node) at={{settle}}
  end
end
if pass = 2
  * Current into the pin, and the open outputs and internal nodes at each grid voltage. The sweep takes {{substeps}}
  * steps to each step of the grid, since a coarser step lets the solver jump to the other stored state.
  dc {{source}} {{low}} {{high}} {{fine_step}}
  let k = 0
  while k < length(v({{pin}}))
    let voltage = v({{pin}})[k]
    let current = -1*i({{source}})[k]
    echo "current_row $&voltage $&current"
    foreach node {{outputs}}
      let level = v($node)[k]
      echo "output_row_$node $&voltage $&level"
    end
    foreach node {{nodes}}
      let level = v(xcell.$node)[k]
      echo "state_row_$node $&voltage $&level"
    end
    let k = k + {{substeps}}
  end
end
if pass = 3
  * Pin capacitance at each voltage, each a tagged iteration. Each operating point starts with the nodes that the
  * sweep left in place held at .nodeset and the others free, so that it finds the sweep's state again without a jump
  * across the input stage.
  let iteration = 0
  foreach voltage {{voltages}}
    let iteration = iteration + 1
    {{begin}}
    alter {{source}} dc = $voltage
    op
    let current = -1*i({{source}})
    set op_current = "$&current"
    foreach node {{outputs}}
      let level = v($node)
      echo "output_op_row_$node $voltage $&level"
    end
    ac lin 1 {{frequency}} {{frequency}}
    let capacitance = -1*imag(i({{source}}))/(2*pi*{{frequency}})
    echo "capacitance_row $voltage $op_current $&capacitance"
    {{tag}}
    destroy all
  end
end
.endc

.end
