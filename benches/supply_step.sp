druvane false trigger, 500 mV supply step with 2 ns edges, pad high
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

* supply steps up at 50 ns and back at 250 ns
vsupply supply 0 pwl(0 {vdd} 50n {vdd} 52n {vdd+0.5} 250n {vdd+0.5} 252n {vdd})
rsupply supply vdd 0.5
crail vdd 0 100p

vdata data 0 {vdd}
rdata data pad 50

xdut pad vdd 0 druvane_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save @n.xdut.nscr[ipt] @n.xdut.nscr[int] @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp]
tran 0.1n 450n 0 0.2n
let i_pt = @n.xdut.nscr[ipt]
let i_nt = @n.xdut.nscr[int]
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
wrdata supply_step.txt i_pt i_nt ic_npn ic_pnp
.endc
.end
