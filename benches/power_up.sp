druvane false trigger, supply ramp from 0 to vdd in 1 us, pad following
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

vsupply supply 0 pwl(0 0 100n 0 1.1u {vdd} 2u {vdd})
rsupply supply vdd 0.5
crail vdd 0 100p

rdata supply pad 50

xdut pad vdd 0 druvane_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save @n.xdut.nscr[ipt] @n.xdut.nscr[int] @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp]
tran 0.5n 2u 0 2n
let i_pt = @n.xdut.nscr[ipt]
let i_nt = @n.xdut.nscr[int]
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
wrdata power_up.txt i_pt i_nt ic_npn ic_pnp
.endc
.end
