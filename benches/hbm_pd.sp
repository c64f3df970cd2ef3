druvane 2 kV human-body-model discharge, vdd grounded, vss floating (pd mode)
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

.param vhbm=2060 lhbm=1.5u tgrid=5p crail=100p tstop=2u rail_second=0
.include benches/hbm_tester.sp

* the tester's return is vdd; vss and the substrate float on 100 pF
xdut pad vdd vss druvane_clamp
vground vdd 0 0
crail vss 0 {crail}

.include benches/hbm_record.sp
.end
