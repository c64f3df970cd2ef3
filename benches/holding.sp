druvane holding voltage, clamp latched at 0.5 A and ramped down, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

* 0.5 A from 10 ns latches the clamp and is held for 8 us, past the hold's
* release, then falls at 25 mA/us
isource 0 drive pwl(0 0 10n 0.5 8u 0.5 28u 0)
vsense drive pad 0

* compliance: above about 4.8 V the diode takes the source's current, so a
* released clamp is not driven further
dcompliance drive clamp compliance
vcompliance clamp 0 4
.model compliance d is=1e-14 n=1

xdut pad vdd 0 druvane_clamp
crail vdd 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(pad) i(vsense) @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp] @n.xdut.nscr[ipt] @n.xdut.nscr[int] v(vdd)
tran 1n 28u 0 2n
let v_pad = v(pad)
let i_pad = i(vsense)
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
let i_pt = @n.xdut.nscr[ipt]
let i_nt = @n.xdut.nscr[int]
let v_vdd = v(vdd)
wrdata holding.txt v_pad i_pad ic_npn ic_pnp i_pt i_nt v_vdd
.endc
.end
