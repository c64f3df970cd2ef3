druvane holding voltage, latched clamp ramped down at 1 mA/us, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

* 100 mA latches the clamp and is held until the detector has timed out,
* then it falls at 1 mA/us from 1 us
isource 0 drive pwl(0 0 10n 100m 1u 100m 101u 0)
rshunt drive 0 100k
vsense drive pad 0

xdut pad vdd 0 druvane_clamp
crail vdd 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(pad) i(vsense) @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp]
tran 1n 101u 0 20n
let v_pad = v(pad)
let i_pad = i(vsense)
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
wrdata holding.txt v_pad i_pad ic_npn ic_pnp
.endc
.end
