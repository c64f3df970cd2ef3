* the same core as Magic writes it, flat, with the block's net named as in
* the schematic
.subckt druvane_core pad_string pad_up pad_dn vdd vss n1 anode pt nt
X0 xinv.mid pt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X1 xinv.mid pt vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X2 nt xinv.mid vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X3 nt pt vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X4 pad_up vdd sky130_fd_pr__diode_pd2nw_05v5 perim=21 area=5
C0 vdd vss 1f
.ends
