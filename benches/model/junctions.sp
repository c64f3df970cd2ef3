druvane model: pad to rail and pad to vss diodes, the rail held at 0 V
.include cells/druvane_clamp.spice
ipad 0 pad 0
vrail vdd 0 0
xdut pad vdd 0 druvane_clamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
dc ipad -1.5 1.5 10m
let v_pad = v(pad)
let i_rail = i(vrail)
wrdata junctions.txt v_pad i_rail
.endc
.end
