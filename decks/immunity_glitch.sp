* GLITCH {{glitch}}
{{begin}}
{{alters}}
tran 1p {{stop}} 0 {{step}}
let index = vector(length(time))
let supply_{{glitch}} = v(vdd)[0]
{{measures}}
print supply_{{glitch}} {{printed}}
{{tag}}
destroy all
