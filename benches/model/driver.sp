druvane model: driver threshold and trigger current against the rail
vsupply vdd 0 1.98
vdet det 0 0
xdriver vdd 0 det pgate ngate druvane_driver
xtrigger vdd 0 pgate ngate pt nt druvane_trigger

* the p-well near its base-emitter drop while the scr turns on
vpt pt 0 0.7
vnt nt 0 0.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
dc vdet 0 1.98 1m
meas dc det_fire when v(ngate)=0.99 fall=1
let v_lag = 1.98 - det_fire
echo "v_lag = $&v_lag"
alter vdet dc = 0
dc vsupply 0 5 10m
let i_source = i(vpt)
wrdata trigger_current.txt i_source
.endc
.end
