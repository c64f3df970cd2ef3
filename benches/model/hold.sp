druvane model: hold time after a firing edge on a powered rail
.param rail=1.98
vsupply vdd 0 pwl(0 0 10n {rail})
xdetector vdd 0 det druvane_detector
xhold vdd 0 det ngate druvane_hold
xdriver vdd 0 det pgate ngate druvane_driver
xtrigger vdd 0 pgate ngate pt nt druvane_trigger
vpt pt 0 0.7
vnt nt 0 0.7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(vdd) v(det) v(xhold.kickb)
tran 2n 10u 0 5n
let v_det = v(det)
let v_kickb = v(xhold.kickb)
let v_vdd = v(vdd)
wrdata hold.txt v_vdd v_det v_kickb
.endc
.end
