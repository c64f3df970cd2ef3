druvane human-body-model pulse with a 1 ns rise, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

* the hbm tester with 0.7 uH, which gives a 1 ns rise into the 1.5 kohm
.param vhbm=2060 lhbm=0.7u tgrid=5p
.include benches/hbm_tester.sp

xdut pad vdd 0 druvane_clamp
crail vdd 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(pad)
tran 10p 300n 0 2n
let v_pad = v(pad)
wrdata hbm_fast.txt v_pad
.endc
.end
