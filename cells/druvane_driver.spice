.subckt druvane_driver vdd vss det pgate ngate
* inv1 is skewed high, so det must lag vdd by about a pfet threshold; its
* 4/1 pull-down keeps fire low through a 1 us power-up, where det lags 0.3 V
xp1 fire det vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=27.2 ps=27.2 mult=1 m=1
xn1 fire det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 mult=1 m=1

* inv2 drives the source gate, the tie gate and inv3
xp2 pgate fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=27.2 ps=27.2 mult=1 m=1
xn2 pgate fire vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=27.2 ps=27.2 mult=1 m=1

* inv3 drives the sink gate
xp3 ngate pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=46.4 ps=46.4 mult=1 m=1
xn3 ngate pgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=27.2 ps=27.2 mult=1 m=1

* Bypass pull-up on ngate from det itself. On a rail rising from zero, the
* source gate rides up with the rail through its own gate capacitance, so
* inv3 starts late; this pfet lifts ngate as soon as the rail passes a
* threshold above det.
xp4 ngate det vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 nf=80 ad=139.2 as=139.2 pd=1006.4 ps=1006.4 mult=1 m=1
.ends druvane_driver
