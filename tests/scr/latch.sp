Druvane SCR latch under 1.33 A arriving in 2 ns

* anode current and both trigger currents ramp together over 2 ns
ianode 0 a pwl(0 0 2n 1.33)
iptrig 0 pt pwl(0 0 2n 10m)
intrig nt 0 pwl(0 0 2n 10m)
nscr a nt pt 0 scrmod

.model scrmod druvane_scr

.control
set num_threads=1
pre_osdi $osdi_path
option temp=$temp_c
save v(a) @nscr[ia] @nscr[ic_npn] @nscr[ic_pnp]
tran 5p 20n 0 5p

* latched once both collector currents exceed half the anode current
let latched = (@nscr[ic_npn] gt 0.5 * @nscr[ia]) * (@nscr[ic_pnp] gt 0.5 * @nscr[ia])
let latch_meas = -1
let vpeak_meas = -1
let vend_meas = -1
meas tran latch_meas when latched=0.5 rise=1
meas tran vpeak_meas max v(a)
meas tran vend_meas find v(a) at=20n

let latch_ns = latch_meas * 1e9
echo "latch_ns = $&latch_ns"
echo "latch_peak_v = $&vpeak_meas"
echo "latch_end_v = $&vend_meas"
.endc
.end
