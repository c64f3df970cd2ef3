Druvane SCR turn-on with a p-trigger current

* 0 to 5 V pulse with 10 ns rise through 50 ohm into the anode
vpulse source 0 pwl(0 0 10n 5)
rsource source a 50

* 30 mA into pt with the same 10 ns rise
itrigger 0 pt pwl(0 0 10n 30m)
xscr a nt pt 0 scr_device

* scr_device is written into the run folder with the geometry under test
.include scr_device.inc

.control
set num_threads=1
pre_osdi $osdi_path
option temp=$temp_c
save v(a)
tran 20p 200n 0 20p

let vpeak_meas = -1
let von_meas = -1
meas tran vpeak_meas max v(a)
meas tran von_meas find v(a) at=200n

* turned on once the anode voltage stays within 20 % of its on-state value
let va = v(a)
let npts = length(va)
let ton = -1
let k = 0
repeat $&npts
  if abs(va[k] - von_meas) gt 0.2 * von_meas
    let ton = time[k]
  end
  let k = k + 1
end

* an anode still above 3 V at 200 ns has not turned on
let ton_ns = ton * 1e9
if von_meas < 3
  echo "ton_ns = $&ton_ns"
else
  echo "ton_ns = never"
end
echo "peak_v = $&vpeak_meas"
echo "on_v = $&von_meas"
.endc
.end
