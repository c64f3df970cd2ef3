druvane hbm pad current rise, 10 to 90 % of its peak, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

.param vhbm=2060 lhbm=1.5u tgrid=5p crail=100p
.include benches/hbm_tester.sp

xdut pad vdd 0 druvane_clamp
crail vdd 0 {crail}

.control
set num_threads=1
save i(vsense)
tran 10p 100n 0 0.1n
meas tran ipad_top max i(vsense)
let low = 0.1 * ipad_top
let high = 0.9 * ipad_top
meas tran t_low when i(vsense)=$&low rise=1
meas tran t_high when i(vsense)=$&high rise=1
let rise_ns = (t_high - t_low) * 1e9
echo "rise_ns = $&rise_ns"
.endc
.end
