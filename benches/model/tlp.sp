druvane model: 100 ns transmission-line pulse through 50 ohm with a 1 ns rise, vdd floating
.include cells/druvane_clamp.spice
* A 1 ns rise, because a slow edge lets the rail and the trigger settle
* before the scr takes the current and hides the turn-on.
.param vtlp=60
vtlp src 0 pwl(0 0 1n {vtlp} 101n {vtlp} 102n 0)
rtlp src pad 50
xdut pad vdd 0 druvane_clamp
crail vdd 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(pad) i(vtlp) v(vdd) v(xdut.xcore.det) @r.xdut.rpar_d1[i] @r.xdut.rpar_up[i]
tran 10p 100n 0 50p
let v_pad = v(pad)
let i_pad = -i(vtlp)
let v_vdd = v(vdd)
let v_det = v(xdut.xcore.det)
let i_string = @r.xdut.rpar_d1[i]
let i_up = @r.xdut.rpar_up[i]
wrdata tlp.txt v_pad i_pad v_vdd v_det i_string i_up
.endc
.end
