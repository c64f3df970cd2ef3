druvane model: rail bleed resistance
vsupply vdd 0 1.98
xbleed vdd 0 druvane_bleed

.control
set num_threads=1
op
let r_bleed_mohm = 1.98 / -i(vsupply) / 1e6
echo "r_bleed_mohm = $&r_bleed_mohm"
.endc
.end
