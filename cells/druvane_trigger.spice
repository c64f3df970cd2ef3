.subckt druvane_trigger vdd vss pgate ngate pt nt
* source: 40 fingers of 6 um, tens of mA into the p-well from a 2 to 4 V rail
xsource pt pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=40 ad=69.6 as=69.6 pd=503 ps=503 mult=1 m=1

* sink: 100 fingers, because the n-trigger starts the scr's higher-gain pnp, so
* its size sets the overshoot before the scr latches
xsink nt ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=100 ad=174.0 as=174.0 pd=1258.0 ps=1258.0 mult=1 m=1

* p-well tie while the trigger is off, about 40 ohm at 1.98 V of gate drive,
* so the untriggered scr needs tens of mA to stay latched
xtie pt pgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5 nf=16 ad=27.8 as=27.8 pd=204 ps=204 mult=1 m=1
.ends druvane_trigger
