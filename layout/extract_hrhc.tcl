# the core's GDS extracted in Magic's high-capacitance style, ngspice(hrhc),
# with the options that the sign-off's own extraction uses; run from the
# folder that receives the netlist
crashbackups stop
drc off
if {[catch {
    gds read ../../gds/druvane_core.gds
    load druvane_core
    select top cell
    expand
    extract style ngspice(hrhc)
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o druvane_core.spice
} message]} {
    puts stderr "extract_hrhc.tcl: $message"
    exit 1
}
quit -noprompt
