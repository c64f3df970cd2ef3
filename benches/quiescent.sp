druvane quiescent current of pad and vdd, pad low then high
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
crail vdd 0 100p

* each level held 20 us, because the floating string charges slowly after an edge
vdata data 0 pwl(0 0 20u 0 20.001u {vdd} 40u {vdd})
rdata data pad 50
xdut pad vdd 0 druvane_clamp

.control
set num_threads=1
save i(vsupply) i(vdata)
tran 10n 40u 0 50n
let drawn = -i(vsupply) - i(vdata)
meas tran idle_low avg drawn from=19u to=20u
meas tran idle_high avg drawn from=39u to=40u
let worst = (abs(idle_low) gt abs(idle_high)) * abs(idle_low) + (abs(idle_low) le abs(idle_high)) * abs(idle_high)
let idd_na = worst * 1e9
echo "idd_na = $&idd_na"
.endc
.end
