druvane 2 kV human-body-model discharge into the pad, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

.param vhbm=2060 lhbm=1.5u tgrid=5p crail=100p
.include benches/hbm_tester.sp

* macro, vdd floating on the 100 pF rail load that the rows assume
xdut pad vdd 0 druvane_clamp
crail vdd 0 {crail}

.include benches/hbm_record.sp
.end
