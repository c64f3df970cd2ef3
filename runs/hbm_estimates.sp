druvane 2 kV human-body-model discharge with the discharge-path estimates scaled, vdd floating
.include cells/druvane_core.spice
.include cells/druvane_clamp.spice

.param vhbm=2060 lhbm=1.5u tgrid=5p crail=100p tstop=8u rail_second=0
.include benches/hbm_tester.sp

.param est_d1=1 est_d2=1 est_up=1 est_dn=1 est_anode=1 est_cathode=1 est_pad=1
+ est_vss=1 est_n1=1 est_route=1 est_pt=1 est_nt=1 est_pw=1
xdut pad vdd vss druvane_clamp est_d1={est_d1} est_d2={est_d2} est_up={est_up} est_dn={est_dn}
+ est_anode={est_anode} est_cathode={est_cathode} est_pad={est_pad} est_vss={est_vss}
+ est_n1={est_n1} est_route={est_route} est_pt={est_pt} est_nt={est_nt} est_pw={est_pw}
vground vss 0 0
crail vdd 0 {crail}

.include benches/hbm_record.sp
.end
