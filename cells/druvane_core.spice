.subckt druvane_core pad_string pad_up pad_dn vdd vss n1 anode pt nt
xdetector vdd vss det druvane_detector
xhold vdd vss det ngate druvane_hold
xdriver vdd vss det pgate ngate druvane_driver
xtrigger vdd vss pgate ngate pt nt druvane_trigger
xstring pad_string n1 anode vss druvane_string
xrails pad_up pad_dn vdd vss druvane_rails
xbleed vdd vss druvane_bleed

* wire loads until the core is extracted, about 0.1 fF per um of met1 or met2:
* det 50 um, the gate lines 200 um across the trigger devices, the trigger
* lines 150 um to the core's edge, n1 100 um between the string diodes
cwire_det det vss 5f
cwire_pgate pgate vss 20f
cwire_ngate ngate vss 20f
cwire_pt pt vss 15f
cwire_nt nt vss 15f
cwire_n1 n1 vss 10f
.ends druvane_core
