druvane model: detector time constant, loaded by the driver and the trigger devices
vsupply vdd 0 pwl(0 0 1n 1.98)
xdetector vdd 0 det druvane_detector
xdriver vdd 0 det pgate ngate druvane_driver
xtrigger vdd 0 pgate ngate pt nt druvane_trigger
vpt pt 0 0.7
vnt nt 0 0.7

.control
set num_threads=1
tran 0.5n 1.5u 0 1n
meas tran det_rise when v(det)=1.2514 rise=1
let tau_det_ns = (det_rise - 1n) * 1e9
echo "tau_det_ns = $&tau_det_ns"
.endc
.end
