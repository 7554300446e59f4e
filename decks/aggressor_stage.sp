* aggressor stage {{stage}} of {{cell}}, input {{input}}, output {{output}}, at ambient

* MODELS
{{header}}
* STAGE
{{subcircuit}}
* SOURCES
vsupply vdd 0 {vdd}
vin in 0 dc 0 ac 1
vout out 0 dc 0 ac 0

* DEVICE
xstage in out vdd 0 {{name}}

* ANALYSIS
.control
set num_threads=1

* current into the output terminal over input by output voltage, then the capacitances at each grid point, each a
* tagged iteration
{{sweep_begin}}
dc vin {{low}} {{high}} {{step}} vout {{low}} {{high}} {{step}}
let k = 0
while k < length(v(in))
  let input = v(in)[k]
  let output = v(out)[k]
  let current = -1*i(vout)[k]
  echo "current_row $&input $&output $&current"
  let k = k + 1
end
{{sweep_tag}}
destroy all

* capacitances at each grid point, ac on the input and then on the output
let iteration = 1
foreach input {{voltages}}
  alter vin dc = $input
  foreach output {{voltages}}
    let iteration = iteration + 1
    {{begin}}
    alter vout dc = $output

    alter vin acmag = 1
    alter vout acmag = 0
    ac lin 1 {{frequency}} {{frequency}}
    let c_in_in = -1*imag(i(vin))/(2*pi*{{frequency}})
    let c_out_in = -1*imag(i(vout))/(2*pi*{{frequency}})
    set in_in = "$&c_in_in"
    set out_in = "$&c_out_in"
    destroy all

    alter vin acmag = 0
    alter vout acmag = 1
    ac lin 1 {{frequency}} {{frequency}}
    let c_in_out = -1*imag(i(vin))/(2*pi*{{frequency}})
    let c_out_out = -1*imag(i(vout))/(2*pi*{{frequency}})
    echo "capacitance_row $input $output $in_in $&c_in_out $out_in $&c_out_out"
    {{tag}}
    destroy all
  end
end
.endc

.end
