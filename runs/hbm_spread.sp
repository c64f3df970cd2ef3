druvane 2 kV human-body-model discharge with the spreading estimates scaled, vdd floating
.include cells/druvane_string.spice
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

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
.param spread=1
xdut pad vdd 0 druvane_clamp spread={spread}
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
wrdata hbm_spread.txt v_pad i_pad ic_npn ic_pnp v_src
meas tran ipeak max i_pad
let peak_ma = ipeak * 1000
echo "ipeak_ma = $&peak_ma"
.endc
.end
