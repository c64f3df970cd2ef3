druvane latch-up, 20 mA kick into the p-well with the pad and vdd at 1.98 V
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
crail vdd 0 100p

vdata data 0 {vdd}
rdata data pad 50

xdut pad vdd 0 druvane_clamp

* 10 ns kick from 100 ns straight into the scr's p-trigger tap
ikick 0 xdut.pt pwl(0 0 100n 0 100.5n 20m 109.5n 20m 110n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp] v(pad)
tran 0.2n 1.2u 0 2n
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
let v_pad = v(pad)
wrdata latchup.txt ic_npn ic_pnp v_pad
.endc
.end
