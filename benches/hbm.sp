druvane 2 kV human-body-model discharge into the pad, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

* d_up's figures are taken again with 5 nF on vdd, the largest rail load
.param vhbm=2060 lhbm=1.5u tgrid=5p crail=100p tstop=8u rail_second=5n
.include benches/hbm_tester.sp

* macro, vdd floating on the 100 pF rail load that the rows assume
xdut pad vdd vss druvane_clamp
vground vss 0 0
crail vdd 0 {crail}

.include benches/hbm_record.sp
.end
