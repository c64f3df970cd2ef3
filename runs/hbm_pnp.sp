druvane 2 kV human-body-model discharge with the vertical pnp of each string diode, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

* each p+/n-well string junction as the kit's vertical pnp in place of the diode,
* so the emitter junction is counted once and its collector current goes to the
* substrate; one 3.4 x 3.4 um unit per 11.56 um2 of drawn p+ (d1 100 um2, d2 200 um2)
.subckt druvane_string pad n1 anode
xq1 0 n1 pad sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=9
xq2 0 anode n1 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1 m=17
.ends druvane_string

* tester: a step behind an uncharged 100 pF acts as the charged capacitor, whose
* voltage is v(held); 1.5 kohm and 1.5 uH give a 2 ns rise, which takes 3% off
* the peak, so the 2 kV level is charged to 2.06 kV to put 1.33 A into the pad
.param vhbm=2060 lhbm=1.5u
vcharge src 0 pwl(0 0 10p {vhbm})
chbm src held 100p
rhbm held tester 1.5k
lhbm tester pad_in {lhbm}
vsense pad_in pad 0

* macro, vdd floating on the least rail load the integrator must provide
xdut pad vdd 0 druvane_clamp
crail vdd 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(pad) i(vsense) v(src) v(held) @n.xdut.nscr[ic_npn] @n.xdut.nscr[ic_pnp]
tran 0.1n 2u 0 0.5n
let v_pad = v(pad)
let i_pad = i(vsense)
let ic_npn = @n.xdut.nscr[ic_npn]
let ic_pnp = @n.xdut.nscr[ic_pnp]
let v_src = v(held)
wrdata hbm_pnp.txt v_pad i_pad ic_npn ic_pnp v_src
meas tran ipeak max i_pad
let peak_ma = ipeak * 1000
echo "ipeak_ma = $&peak_ma"
.endc
.end
