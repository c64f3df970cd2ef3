.subckt druvane_core pad_string pad_up pad_dn vdd vss n1 anode pt nt
xdetector vdd vss det druvane_detector
xhold vdd vss det ngate druvane_hold
xdriver vdd vss det pgate ngate druvane_driver
xtrigger vdd vss pgate ngate pt nt druvane_trigger
xstring pad_string n1 anode vss druvane_string
xrails pad_up pad_dn vdd vss druvane_rails
xbleed vdd vss druvane_bleed
.ends druvane_core
