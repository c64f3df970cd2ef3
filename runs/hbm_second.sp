druvane two 2 kV human-body-model discharges a second apart, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

.param vhbm=2060 lhbm=1.5u tgrid=5p crail=100p gap=1
.include benches/hbm_tester.sp
.csparam vhbm={vhbm}
.csparam gap={gap}

* the tester's breakpoint grid again for the second zap
vgrid_second grid_second 0 pulse(0 1 {gap} {tgrid/2} {tgrid/2} 0 {tgrid} {40n/tgrid})
rgrid_second grid_second 0 1k

xdut pad vdd 0 druvane_clamp
crail vdd 0 {crail}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* a second step of the same height on the tester's source recharges its
* capacitor from the state that the first discharge left
let second = gap + 10p
let top = 2 * vhbm
let stop = gap + 8u
alter @vcharge[pwl] = [ 0 0 10p $&vhbm $&gap $&vhbm $&second $&top ]

save v(pad) i(vsense) v(held) v(vdd) @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp]
* a step limit that follows the gap keeps the wait between the zaps short;
* the tester's grids resolve both peaks
let tmax = gap / 1e4 + 5n
tran 10p $&stop 0 $&tmax
let v_pad = v(pad)
let i_pad = i(vsense)
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
let v_src = v(held)
let v_vdd = v(vdd)
wrdata hbm_second.txt v_pad i_pad ic_npn ic_pnp v_src v_vdd
.endc
.end
