druvane turn-on, 0 to 5 V pad step through 50 ohm with a 10 ns rise, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

* step starts at 10 ns and is held for over 1 us
vstep src 0 pwl(0 0 10n 0 20n 5 1.1u 5)
rsource src pad 50

xdut pad vdd 0 druvane_clamp
.param crail=100p
crail vdd 0 {crail}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(pad) v(vdd) v(xdut.xcore.ngate)
tran 0.1n 1.05u 0 0.5n
let v_pad = v(pad)
let v_ngate = v(xdut.xcore.ngate)
let v_vdd = v(vdd)
wrdata turn_on.txt v_pad v_ngate v_vdd
.endc
.end
