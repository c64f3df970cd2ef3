druvane model: pad capacitance at 0.9 V and 1 GHz, and the macro's own rail capacitance
.include cells/druvane_clamp.spice
vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 0.5
vdata data 0 dc 0.9 ac 1
rdata data pad 50
xdut pad vdd 0 druvane_clamp

.control
set num_threads=1
ac lin 1 1g 1g
let c_pad_ff = imag(-i(vdata) / v(pad)) / (2 * pi * 1e9) * 1e15
echo "c_pad_ff = $&c_pad_ff"
alter vdata ac = 0
alter vsupply ac = 1
ac lin 1 1meg 1meg
let c_vdd_pf = imag(-i(vsupply) / v(vdd)) / (2 * pi * 1e6) * 1e12
echo "c_vdd_pf = $&c_vdd_pf"
.endc
.end
