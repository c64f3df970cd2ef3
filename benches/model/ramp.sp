druvane model: supply ramp from 0 to 1.98 V, pad following through 50 ohm
.include cells/druvane_clamp.spice
.param ramp=50n
vsupply supply 0 pwl(0 0 100n 0 {100n + ramp} 1.98)
rsupply supply vdd 0.5
crail vdd 0 100p
rdata supply pad 50
xdut pad vdd 0 druvane_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(vdd) @n.xdut.nscr[ipt] @n.xdut.nscr[int] @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp]
tran 0.5n 8u 0 2n
let v_vdd = v(vdd)
let i_pt = @n.xdut.nscr[ipt]
let i_nt = @n.xdut.nscr[int]
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
wrdata ramp.txt v_vdd i_pt i_nt ic_npn ic_pnp
.endc
.end
