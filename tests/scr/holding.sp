Druvane SCR holding voltage, holding current and on-resistance

* latch at 1.5 A, then ramp down at 75 mA/us with the triggers open
iramp 0 a pwl(0 0 1u 1.5 2u 1.5 22u 0)
xscr a nt pt 0 scr_device

* scr_device is written into the run folder with the geometry under test
.include scr_device.inc

.control
set num_threads=1
pre_osdi $osdi_path
option temp=$temp_c
save v(a) @n.xscr.nscr[ia]
tran 5n 22u 0 5n

* accepted time steps, 4400 from the 5 ns limit alone
let run_steps = length(time)

* on-resistance between 0.5 A and 1.33 A of the down ramp
let v_high = -1
let v_low = -1
meas tran v_high find v(a) at=4.2667u
meas tran v_low find v(a) at=15.3333u
let ron = (v_high - v_low) / 0.83

* lowest anode voltage of the down ramp and the current there
* Both figures are read up to 21.99 us, where 0.75 mA is left. At 0 A a released
* anode floats on its junction charge, and its voltage is set by the solver alone.
let va = v(a)
let ianode = @n.xscr.nscr[ia]
let npts = length(va)
let vhold = 1e3
let ihold = -1
let k = 0
repeat $&npts
  if time[k] > 2u
    if time[k] <= 21.99u
      if va[k] < vhold
        let vhold = va[k]
        let ihold = ianode[k]
      end
    end
  end
  let k = k + 1
end

* must be back on the blocking branch before the ramp ends
let vend_meas = -1
meas tran vend_meas find v(a) at=21.99u

let ihold_ma = ihold * 1e3
echo "hold_v = $&vhold"
echo "hold_ma = $&ihold_ma"
echo "ron_ohm = $&ron"
echo "v_1a33_v = $&v_high"
echo "release_end_v = $&vend_meas"
echo "run_steps = $&run_steps"
.endc
.end
