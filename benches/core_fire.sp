druvane core alone, detector firing on a 10 ns supply edge
.include cells/druvane_core.spice

* supply edge 0 to vdd in 10 ns, pad ports and string ends at vss
vsupply vdd 0 pwl(0 0 10n {vdd})
xdut 0 vdd 0 vdd 0 0 0 pt nt druvane_core

* trigger taps held where the scr's wells sit while it turns on
vpt pt 0 0.7
vnt nt 0 {vdd}

.control
set num_threads=1
save i(vpt) i(vnt)
tran 0.1n 200n 0 0.2n
let source_ma = i(vpt) * 1e3
let sink_ma = -i(vnt) * 1e3
meas tran source_avg avg source_ma from=20n to=120n
meas tran sink_avg avg sink_ma from=20n to=120n
echo "source_ma = $&source_avg"
echo "sink_ma = $&sink_avg"
.endc
.end
