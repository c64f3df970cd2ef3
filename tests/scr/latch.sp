Druvane SCR latch under 1.33 A arriving in 2 ns, with and without trigger drive

* trigger drive, on from 0.5 ns
* Each trigger is a saturating source that follows the kit devices at the typical
* corner and 27 C with 2.5 V of gate drive to within 10 %. The 480 um sink gives
* 100 mA above about 1 V and nothing at 0 V, and the 240 um source 20 mA until pt
* nears its 2.5 V rail. An ideal sink would pull nt below ground before the
* anode current arrives, which the sink cannot do.
.param itrig_p=20m itrig_n=100m vrail=2.5
vtrig trig_on 0 pwl(0 0 0.5n 1)
bptrig 0 pt i = itrig_p * v(trig_on) * tanh((vrail - v(pt)) / 0.9)
bntrig nt 0 i = itrig_n * v(trig_on) * tanh(v(nt) / 0.6)
xscr a nt pt 0 scr_device

* anode current from 2 ns to 4 ns, after the triggers are on
ianode 0 a pwl(0 0 2n 0 4n 1.33)

* the same anode current into a second instance with pt and nt open
iopen 0 a_open pwl(0 0 2n 0 4n 1.33)
xopen a_open nt_open pt_open 0 scr_device

* scr_device is written into the run folder with the geometry under test
.include scr_device.inc

.control
set num_threads=1
pre_osdi $osdi_path
option temp=$temp_c
save v(a) @n.xscr.nscr[ia] @n.xscr.nscr[ic_npn] @n.xscr.nscr[ic_pnp]
save v(a_open) @n.xopen.nscr[ia] @n.xopen.nscr[ic_npn] @n.xopen.nscr[ic_pnp]
tran 5p 20n 0 5p

* latched once both collector currents exceed half the anode current
* The anode must also carry a tenth of its 1.33 A. Before the ramp the anode
* current is near zero, and the comparison can pass on trigger or noise currents.
let latched = (@n.xscr.nscr[ic_npn] gt 0.5 * @n.xscr.nscr[ia]) * (@n.xscr.nscr[ic_pnp] gt 0.5 * @n.xscr.nscr[ia]) * (@n.xscr.nscr[ia] gt 0.133)
let latched_open = (@n.xopen.nscr[ic_npn] gt 0.5 * @n.xopen.nscr[ia]) * (@n.xopen.nscr[ic_pnp] gt 0.5 * @n.xopen.nscr[ia]) * (@n.xopen.nscr[ia] gt 0.133)
let latch_meas = -1
let latch_open_meas = -1
let vpeak_meas = -1
let vpeak_open_meas = -1
let vend_meas = -1
meas tran vpeak_meas max v(a)
meas tran vpeak_open_meas max v(a_open)
meas tran vend_meas find v(a) at=20n

* an instance that has not latched by 20 ns prints never, and is not measured
* because a failed meas prints an error line
if vecmax(latched) > 0.5
  meas tran latch_meas when latched=0.5 rise=1
end
if vecmax(latched_open) > 0.5
  meas tran latch_open_meas when latched_open=0.5 rise=1
end

* latch times count from the start of the anode ramp
let latch_ns = (latch_meas - 2e-9) * 1e9
let latch_open_ns = (latch_open_meas - 2e-9) * 1e9
if latch_meas > 0
  echo "latch_ns = $&latch_ns"
else
  echo "latch_ns = never"
end
if latch_open_meas > 0
  echo "latch_open_ns = $&latch_open_ns"
else
  echo "latch_open_ns = never"
end
echo "latch_peak_v = $&vpeak_meas"
echo "latch_end_v = $&vend_meas"
echo "latch_open_peak_v = $&vpeak_open_meas"
.endc
.end
