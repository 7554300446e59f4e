* held output Q of {{cell}}, {{polarity}}, {{temperature}} C, pass {{pass}}

* MODELS
{{header}}
* CELLS
{{cells}}
* SOURCES
* The state is clocked in through D, never set by a reset. Q is buffered and does not feed the loop,
* so the source that holds it at its rail cannot upset the state.
vsupply vdd 0 {vdd}
vreset reset_b 0 {vdd}
vdata d 0 {{data}}
vclock clk 0 pulse(0 {vdd} 0.2n 20p 20p 0.5n 100n)
vq q 0 dc {{held}} ac 1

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
  * sweep Q from the clocked state, then one ac analysis at each voltage
  dc vq {{low}} {{high}} {{step}}
  let k = 0
  while k < length(v(q))
    let voltage = v(q)[k]
    let current = -1*i(vq)[k]
    echo "current_row $&voltage $&current"
    let k = k + 1
  end
  destroy all

  * Each ac analysis starts from .nodeset, and its operating point current is echoed to show the state held.
  * destroy all keeps the loop fast, since every plot left in memory slows the next analysis.
  foreach voltage {{voltages}}
    alter vq dc = $voltage
    op
    let current = -1*i(vq)
    set op_current = "$&current"
    ac lin 1 {{frequency}} {{frequency}}
    let capacitance = -1*imag(i(vq))/(2*pi*{{frequency}})
    echo "capacitance_row $voltage $op_current $&capacitance"
    destroy all
  end
end
.endc

.end
