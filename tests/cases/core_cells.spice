* two-level core for the device-voltage tests: an inverter block and a
* flat device between ports
.subckt druvane_core pad_string pad_up pad_dn vdd vss n1 anode pt nt
xinv vdd vss pt nt inverter
xsink nt pt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
xup pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=168
.ends druvane_core
.subckt inverter vdd vss in out
xp mid in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
xn mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ nf=1
xo out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
.ends inverter
