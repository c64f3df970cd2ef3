* druvane_core
.subckt druvane_core pad_string pad_up pad_dn vdd vss n1 anode pt nt
xdetector vdd vss det druvane_detector
xdriver vdd vss det pgate ngate druvane_driver
xtrigger vdd vss pgate ngate pt nt druvane_trigger
xstring pad_string n1 anode druvane_string
xrails pad_up pad_dn vdd vss druvane_rails
.ends druvane_core
