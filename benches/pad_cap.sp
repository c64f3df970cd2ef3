druvane pad capacitance at 0.9 V and 1 GHz, vdd powered
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

* the pad route's wiring at nominal capacitance, raised by the
* high-capacitance configuration
.param route_cap=17.9f

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
crail vdd 0 100p

vdata data 0 dc 0.9 ac 1
rdata data pad 50
xdut pad vdd 0 druvane_clamp route_cap={route_cap}

.control
set num_threads=1
ac lin 1 1g 1g
let y = -i(vdata) / v(pad)
let cap = imag(y) / (2 * pi * 1e9)
let cap_ff = cap * 1e15
echo "cap_ff = $&cap_ff"
.endc
.end
