druvane false trigger, 1 GHz pad data with 50 ps edges, from the pad low
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
crail vdd 0 100p

* first rising edge at 1 ns, so the string starts uncharged
vdata data 0 pulse(0 {vdd} 1n 50p 50p 450p 1n 40)
rdata data pad 50

xdut pad vdd 0 druvane_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save @n.xdut.nscr[ipt] @n.xdut.nscr[int] @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp]
tran 5p 41n 0 10p
let i_pt = @n.xdut.nscr[ipt]
let i_nt = @n.xdut.nscr[int]
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
wrdata pad_toggle.txt i_pt i_nt ic_npn ic_pnp
.endc
.end
