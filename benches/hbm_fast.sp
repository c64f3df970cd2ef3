druvane human-body-model pulse with a 1 ns rise, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

* the hbm tester with 0.7 uH, which gives a 1 ns rise into the 1.5 kohm
.param vhbm=2060 lhbm=0.7u tgrid=5p crail=100p tstop=300n rail_second=0
.include benches/hbm_tester.sp

xdut pad vdd vss druvane_clamp
vground vss 0 0
crail vdd 0 {crail}

.include benches/hbm_record.sp
.end
