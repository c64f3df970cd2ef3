druvane 2 kV human-body-model discharge into a powered chip, vss grounded
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

* vdd held at the maximum supply through the board's 0.5 ohm and 1 nF of
* decoupling, so the detector never fires and d_up takes the discharge
.param vhbm=2060 lhbm=1.5u tgrid=5p crail=1n tstop=2u rail_second=0
.include benches/hbm_tester.sp

xdut pad vdd vss druvane_clamp
vground vss 0 0
vsupply supply 0 1.98
rsupply supply vdd 0.5
crail vdd 0 {crail}

.include benches/hbm_record.sp
.end
