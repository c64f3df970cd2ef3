druvane 2 kV negative human-body-model discharge, vss grounded, vdd floating (ns mode)
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

.param vhbm=-2060 lhbm=1.5u tgrid=5p crail=100p tstop=2u rail_second=0
.include benches/hbm_tester.sp

xdut pad vdd vss druvane_clamp
vground vss 0 0
crail vdd 0 {crail}

.include benches/hbm_record.sp
.end
