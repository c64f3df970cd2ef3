Druvane SCR turn-on with the p-trigger alone and with both triggers

* the same 0 to 5 V, 10 ns pulse through 50 ohm into both anodes
vpulse source 0 pwl(0 0 10n 5)
rsource_single source a_single 50
rsource_double source a_double 50

* +1.5 V at pt from 5 ohm, with the same rise
* A 50 ohm source cannot push the static trigger current (about 20 mA at -40 C) from 1.5 V.
vptrig ptsource 0 pwl(0 0 10n 1.5)
rpt_single ptsource pt_single 5
rpt_double ptsource pt_double 5

* 0 to -5 V at nt with 10 ns fall from 500 ohm, so about 10 mA leaves the N-well
* A stiffer source clamps the anode through its own junction before the SCR latches.
vntrig ntsource 0 pwl(0 0 10n -5)
rnt_double ntsource nt_double 500

xsingle a_single nt_single pt_single 0 scr_device
xdouble a_double nt_double pt_double 0 scr_device

* scr_device is written into the run folder with the geometry under test
.include scr_device.inc

.control
set num_threads=1
pre_osdi $osdi_path
option temp=$temp_c
save v(a_single) v(a_double)
tran 20p 200n 0 20p

* turned on once the anode voltage stays within 20 % of its on-state value
let von_single = -1
let von_double = -1
meas tran von_single find v(a_single) at=200n
meas tran von_double find v(a_double) at=200n
let va_single = v(a_single)
let va_double = v(a_double)
let npts = length(va_single)
let ton_single = -1
let ton_double = -1
let k = 0
repeat $&npts
  if abs(va_single[k] - von_single) gt 0.2 * von_single
    let ton_single = time[k]
  end
  if abs(va_double[k] - von_double) gt 0.2 * von_double
    let ton_double = time[k]
  end
  let k = k + 1
end

* an anode still above 3 V at 200 ns has not turned on
let ton_ptrig_ns = ton_single * 1e9
let ton_double_ns = ton_double * 1e9
if von_single < 3
  echo "ton_ptrig_ns = $&ton_ptrig_ns"
else
  echo "ton_ptrig_ns = never"
end
if von_double < 3
  echo "ton_double_ns = $&ton_double_ns"
else
  echo "ton_double_ns = never"
end
echo "on_ptrig_v = $&von_single"
echo "on_double_v = $&von_double"
.endc
.end
