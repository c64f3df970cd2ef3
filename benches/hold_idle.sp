druvane hold, idle current at the supply with the detector and driver around it
.include cells/druvane_core.spice

vsupply vdd 0 {vdd}
vhold vdd_hold 0 {vdd}
xdetector vdd 0 det druvane_detector
xdriver vdd 0 det pgate ngate druvane_driver

* sense source, so the hold's leakage out of det is counted with its own
vdet det det_hold 0
xhold vdd_hold 0 det_hold ngate druvane_hold

.control
set num_threads=1
save i(vhold) i(vdet)
tran 10n 20u 0 50n
let drawn = -i(vhold) + i(vdet)
meas tran idle avg drawn from=19u to=20u
let idle_na = idle * 1e9
echo "idle_na = $&idle_na"
.endc
.end
