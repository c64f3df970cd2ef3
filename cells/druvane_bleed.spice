.subckt druvane_bleed vdd vss
* 20 Mohm as ten 2 Mohm bars in series: a 2 ms time constant on the 100 pF
* rail, so a second zap a second later finds the rail empty, for 90 nA at 1.8 V
xr1 vdd b1 vss sky130_fd_pr__res_high_po w=0.35 l=2000 mult=1 m=1
xr2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=2000 mult=1 m=1
xr3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=2000 mult=1 m=1
xr4 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=2000 mult=1 m=1
xr5 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=2000 mult=1 m=1
xr6 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=2000 mult=1 m=1
xr7 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=2000 mult=1 m=1
xr8 b7 b8 vss sky130_fd_pr__res_high_po w=0.35 l=2000 mult=1 m=1
xr9 b8 b9 vss sky130_fd_pr__res_high_po w=0.35 l=2000 mult=1 m=1
xr10 b9 vss vss sky130_fd_pr__res_high_po w=0.35 l=2000 mult=1 m=1
.ends druvane_bleed
