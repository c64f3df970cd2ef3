.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(pad) i(vsense) v(held) v(vdd) v(xdut.xcore.det) @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp]
tran 10p 8u 0 5n
let v_pad = v(pad)
let i_pad = i(vsense)
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
let v_src = v(held)
let v_det = v(xdut.xcore.det)
let v_vdd = v(vdd)
wrdata hbm.txt v_pad i_pad ic_npn ic_pnp v_src v_det v_vdd
meas tran ipeak max i_pad
let peak_ma = ipeak * 1000
echo "ipeak_ma = $&peak_ma"
.endc
