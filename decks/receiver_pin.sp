* receiver pin {{pin}} of {{cell}}, {{temperature}} C

* MODELS
{{header}}
* CELLS
{{cells}}
* SOURCES
vsupply vdd 0 {vdd}
{{held_inputs}}
vpin {{pin_node}} 0 dc 0 ac 1

* DEVICE
{{instance}}

* ANALYSIS
.control
set num_threads=1

* current into the pin
dc vpin {{low}} {{high}} {{step}}
let k = 0
while k < length(v({{pin_node}}))
  let voltage = v({{pin_node}})[k]
  let current = -1*i(vpin)[k]
  echo "current_row $&voltage $&current"
  let k = k + 1
end
destroy all

* pin capacitance at each voltage
foreach voltage {{voltages}}
  alter vpin dc = $voltage
  ac lin 1 {{frequency}} {{frequency}}
  let capacitance = -1*imag(i(vpin))/(2*pi*{{frequency}})
  echo "capacitance_row $voltage $&capacitance"
  destroy all
end
.endc

.end
