.subckt druvane_detector vdd vss det
* 150 kohm and 1 pF give about 150 ns, above the 100 ns the turn-on window needs
xr vdd det vss sky130_fd_pr__res_high_po w=0.35 l=150 mult=1 m=1
xc det vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 m=1
.ends druvane_detector
