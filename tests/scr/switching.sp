Druvane SCR switching voltage and off-state leakage

* anode current ramp, triggers open
iramp 0 a pwl(0 0 10u 100m)
xscr a nt pt 0 scr_device

* separate instance held at 2 V
vleak off 0 2
xoff off ntoff ptoff 0 scr_device

* scr_device is written into the run folder with the geometry under test
.include scr_device.inc

.control
set num_threads=1
pre_osdi $osdi_path
option temp=$temp_c
save v(a) i(vleak)
tran 2n 10u 0 2n

let vend_meas = -1
let leak_meas = 1
meas tran vend_meas find v(a) at=10u
meas tran leak_meas avg i(vleak) from=5u to=10u

* highest anode voltage and the ramp current there (10 mA/us)
let va = v(a)
let npts = length(va)
let vsw = -1
let tsw = -1
let k = 0
repeat $&npts
  if va[k] > vsw
    let vsw = va[k]
    let tsw = time[k]
  end
  let k = k + 1
end
let isw = tsw * 1e4 * 1e3
let leak = -leak_meas * 1e9

* largest current of the held instance over the whole run, operating point included
let ileak = abs(i(vleak))
let leak_peak = vecmax(ileak) * 1e6

echo "vsw_v = $&vsw"
echo "isw_ma = $&isw"
echo "vend_v = $&vend_meas"
echo "leak_na = $&leak"
echo "leak_peak_ua = $&leak_peak"
.endc
.end
