# coordinates in um from the cell's lower-left corner
proc rect {layer x1 y1 x2 y2} {
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
    paint $layer
}

# place a generated device with its own origin at (x, y)
proc control_device {name generator params x y} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# tap bar with licon, li, mcon and met1 along its length
proc control_tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {[expr {$x2 - $x1}] < [expr {$y2 - $y1}]} {
        set cx1 [expr {$x1 + 0.215}]; set cx2 [expr {$x2 - 0.215}]
        set cy1 [expr {$y1 + 0.25}];  set cy2 [expr {$y2 - 0.25}]
    } else {
        set cx1 [expr {$x1 + 0.25}];  set cx2 [expr {$x2 - 0.25}]
        set cy1 [expr {$y1 + 0.215}]; set cy2 [expr {$y2 - 0.215}]
    }
    rect $contact $cx1 $cy1 $cx2 $cy2
    rect locali [expr {$cx1 - 0.08}] [expr {$cy1 - 0.08}] [expr {$cx2 + 0.08}] [expr {$cy2 + 0.08}]
    rect mcon $cx1 $cy1 $cx2 $cy2
    rect metal1 $x1 $y1 $x2 $y2
}

proc control_ring {diff contact x1 y1 x2 y2} {
    control_tap $diff $contact $x1 $y1 $x2 [expr {$y1 + 0.6}]
    control_tap $diff $contact $x1 [expr {$y2 - 0.6}] $x2 $y2
    control_tap $diff $contact $x1 $y1 [expr {$x1 + 0.6}] $y2
    control_tap $diff $contact [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# met1 -> met3 stack centred on (x, y)
proc control_stack {x y {top metal3}} {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$top eq "metal3"} {
        rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# via2 pad centred on (x, y)
proc control_via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# A g5v0d10v5 MOS placed by the lower-left corner of its diffusion, gate
# contacts on top only. Even strips are sources and run down in met1 to the
# bus whose top is at sbus; odd strips are drains, strapped by a met2 bar
# that reaches from dx1 to dx2 at least. The met1 gate bar reaches gx1..gx2.
proc control_mos {name type w l nf xl yb sbus dx1 dx2 gx1 gx2} {
    set p [expr {$l + 0.29}]
    set ox [expr {$xl + ($nf * $p + 0.29) / 2.0}]
    set oy [expr {$yb + $w / 2.0}]
    control_device $name sky130_fd_pr__${type}_g5v0d10v5 \
        [list w $w l $l nf $nf guard 0 botc 0 topc 1] $ox $oy
    set gp [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set gy [expr {$yb + $w + $gp}]
    set dmin 1e9; set dmax -1e9
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$ox + ($k - $nf / 2.0) * $p}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] [expr {$sbus - 0.1}] [expr {$x + 0.115}] [expr {$yb + 0.1}]
        } else {
            # the strip is 0.23 wide, so widen it and stop the via 0.1 short of the bar (via.5a, met2.5)
            rect metal1 [expr {$x - 0.13}] [expr {$yb + 0.3}] [expr {$x + 0.13}] [expr {$yb + $w - 0.3}]
            rect via1 [expr {$x - 0.13}] [expr {$yb + 0.4}] [expr {$x + 0.13}] [expr {$yb + $w - 0.4}]
            set dmin [expr {min($dmin, $x - 0.13)}]
            set dmax [expr {max($dmax, $x + 0.13)}]
        }
    }
    if {$dx1 ne ""} {set dmin [expr {min($dmin, $dx1)}]}
    if {$dx2 ne ""} {set dmax [expr {max($dmax, $dx2)}]}
    rect metal2 $dmin [expr {$yb + 0.3}] $dmax [expr {$yb + $w - 0.3}]
    set g0 [expr {$ox + (0.5 - $nf / 2.0) * $p - ($l - 0.04) / 2.0}]
    set g1 [expr {$ox + ($nf - 0.5 - $nf / 2.0) * $p + ($l - 0.04) / 2.0}]
    if {$gx1 ne ""} {set g0 [expr {min($g0, $gx1)}]}
    if {$gx2 ne ""} {set g1 [expr {max($g1, $gx2)}]}
    rect metal1 $g0 [expr {$gy - 0.115}] $g1 [expr {$gy + 0.115}]
    return $gy
}

proc draw_control {} {
    cellname create core_control
    pushstack core_control
    set savesnap [snap]
    snap internal

    set width 76.0
    set top 52.3

    # substrate rail
    rect metal1 0 0 $width 3.0
    rect metal2 0 0 $width 3.0
    rect via1 0.3 0.3 [expr {$width - 0.3}] 1.9
    control_tap mvpsd mvpsc 0.3 2.2 [expr {$width - 0.3}] 2.8

    # port pad for vss, 5 um at the east edge
    rect metal2 72.4 0 $width 5.2

    # xp4 in two rows of 40 fingers; the 480 um bypass pfet lifts ngate first
    rect nwell 1.6 3.6 40.6 21.8
    rect nwell 40.6 12.8 41.6 21.8
    control_ring mvnsd mvnsc 2.0 4.0 40.2 21.4
    control_tap mvnsd mvnsc 2.0 12.4 40.2 13.0
    set gx1 [control_mos xp4a pfet 6 0.5 40 4.2 5.2 4.6 36.5 39.0 2.95 ""]
    set gx2 [control_mos xp4b pfet 6 0.5 40 4.2 13.6 13.0 36.5 39.0 2.95 ""]

    # ngate strap of xp4, 2.5 um for the rise current
    rect metal2 36.5 5.5 39.0 19.5
    control_stack 3.25 $gx1
    control_stack 3.25 $gx2
    rect metal3 2.95 [expr {$gx1 - 0.3}] 3.55 26.6
    control_via2 3.25 26.35

    # coupling cap over xp4, bottom plate on the ngate strap
    control_device xcouple sky130_fd_pr__cap_mim_m3_1 {w 16 l 16 nx 1 ny 1} 28.0 12.7
    rect metal3 36.93 4.5 39.0 20.9
    rect metal3 36.5 20.9 39.0 25.6
    rect via2 37.5 5.7 38.8 19.3
    rect via2 36.7 23.3 38.8 25.4

    # kick from the coupling cap top plate
    rect metal4 24.0 19.0 25.5 28.8
    rect via3 24.2 28.1 25.3 28.6
    rect metal3 24.0 28.0 25.5 28.7
    rect via2 24.2 28.15 25.3 28.55

    # hold and driver nfets, P+ ring tied to the vss rail
    # xhold sits 0.7 um from xn1 and xcharge 0.7 um from xp1, same orientation,
    # so the hold's release tracks inv1's threshold over process
    control_ring mvpsd mvpsc 42.0 2.2 72.0 11.4
    set yn 3.6
    set g_kickn [control_mos xkickn nfet 4 0.5 1 44.6 $yn 3.0 44.74 45.54 43.6 ""]
    set g_hold  [control_mos xhold  nfet 5 1   2 48.6 $yn 3.0 "" 52.05 47.6 ""]
    set g_n1    [control_mos xn1    nfet 4 1   1 52.17 $yn 3.0 53.2 54.0 "" 56.6]
    set g_n2    [control_mos xn2    nfet 6 0.5 4 58.6 $yn 3.0 59.325 61.325 57.6 ""]
    set g_n3    [control_mos xn3    nfet 6 0.5 4 65.63 $yn 3.0 66.355 68.355 63.05 ""]

    # hold and driver pfets, N+ ring tied to vdd
    rect nwell 41.6 12.8 72.4 22.5
    control_ring mvnsd mvnsc 42.0 13.2 72.0 22.1
    set yp 14.4
    set g_kickp  [control_mos xkickp  pfet 2 0.5 1 44.6 $yp 13.8 44.74 45.54 43.6 ""]
    set g_charge [control_mos xcharge pfet 6 0.5 2 49.6 $yp 13.8 47.35 "" 46.6 ""]
    set g_p1     [control_mos xp1     pfet 6 0.5 4 52.17 $yp 13.8 53.2 54.0 "" 56.6]
    set g_p2     [control_mos xp2     pfet 6 0.5 4 58.6 $yp 13.8 59.325 61.325 57.6 ""]
    set g_p3     [control_mos xp3     pfet 5 0.5 8 64.05 $yp 13.8 66.355 68.355 63.05 ""]

    # drain straps between the rows; pgate and ngate straps are 2 um
    rect metal2 44.74 3.9 45.54 16.1
    rect metal2 53.2 3.9 54.0 20.1
    rect metal2 59.325 3.9 61.325 20.1
    rect metal2 66.355 3.9 68.355 19.1

    # kick
    control_stack 43.6 $g_kickn
    control_stack 43.6 $g_kickp
    rect metal3 43.35 [expr {$g_kickn - 0.3}] 43.85 28.6
    control_via2 43.6 28.35

    # kickb
    rect metal2 45.54 11.8 46.85 12.5
    control_via2 46.6 12.15
    control_stack 46.6 $g_charge
    rect metal3 46.35 11.9 46.85 [expr {$g_charge + 0.3}]

    # tmr
    control_stack 47.6 $g_hold
    control_via2 47.6 17.4
    rect metal3 47.35 [expr {$g_hold - 0.3}] 47.85 27.6
    control_via2 47.6 27.35

    # det from the hold nfet drain, over xn1
    control_via2 51.8 6.1
    rect metal3 51.55 5.85 56.85 6.35
    control_stack 56.6 $g_n1
    control_stack 56.6 $g_p1
    rect metal3 56.35 5.85 56.85 26.6
    control_via2 56.6 26.35

    # fire
    rect metal2 54.0 11.8 57.85 12.5
    control_via2 57.6 12.15
    control_stack 57.6 $g_n2
    control_stack 57.6 $g_p2
    rect metal3 57.35 [expr {$g_n2 - 0.3}] 57.85 [expr {$g_p2 + 0.3}]

    # pgate, 2 um from inv2 to the east edge
    rect metal3 59.325 5.6 $width 7.6
    rect via2 59.5 5.8 61.15 7.4
    control_stack 63.05 $g_n3
    control_stack 63.05 $g_p3
    rect metal3 62.8 5.6 63.3 [expr {$g_p3 + 0.3}]

    # ngate from inv3 up to the channel
    rect via2 66.55 15.5 68.15 18.9
    rect metal3 66.355 15.3 68.355 25.6
    rect via2 66.55 23.3 68.15 25.4

    # channel: vdd, ngate, det, tmr, kick, vss
    rect metal2 2.0 21.6 $width 22.6
    rect metal1 2.0 21.4 40.2 22.6
    rect via1 2.3 21.7 39.9 22.3
    rect via1 42.3 21.7 71.7 22.0
    rect metal2 36.5 23.1 $width 25.6
    rect metal2 2.95 26.1 66.2 26.6
    rect metal2 8.0 27.1 61.0 27.6
    rect metal2 19.9 28.1 43.85 28.6
    rect metal2 0 29.1 74.2 29.9

    # west vss strap from the rail to the channel
    rect metal2 0 0 1.2 29.9

    # east vdd strap, also the vdd port
    rect metal1 74.0 13.2 $width $top
    rect metal1 72.0 13.2 74.0 13.8
    rect via1 74.2 21.7 75.8 22.4

    # resistors: 87 bars of 16.665 um in one row, xkick 24, xtimer_res 54, xr 9
    # 50/3 um makes every resistor a whole number of bars (0.01 % short) and
    # the row as tall as the caps above it; xr sits beside xtimer_res to track
    set rx 36.84
    set ry 41.1
    set bar 16.665
    control_device xres sky130_fd_pr__res_high_po_0p35 [list l $bar nx 87 guard 1] $rx $ry
    set bot1 [expr {$ry - $bar / 2.0 - 2.05}]
    set bot2 [expr {$ry - $bar / 2.0 + 0.055}]
    set top1 [expr {$ry + $bar / 2.0 - 0.055}]
    set top2 [expr {$ry + $bar / 2.0 + 2.05}]
    set pitch 0.83
    set x0 [expr {$rx - 43 * $pitch}]
    foreach {first count} {0 24 24 54 78 9} {
        for {set i 0} {$i < $count - 1} {incr i} {
            set xa [expr {$x0 + ($first + $i) * $pitch - 0.125}]
            set xb [expr {$xa + $pitch + 0.25}]
            if {$i % 2 == 0} {
                rect metal1 $xa $top1 $xb $top2
            } else {
                rect metal1 $xa $bot1 $xb $bot2
            }
        }
    }
    set ringy [expr {$ry - $bar / 2.0 - 2.645}]

    # resistor guard ring to the vss track, clear of the signal drops
    foreach {a b} {0 22 25 77 79 86} {
        set xa [expr {$x0 + $a * $pitch - 0.3}]
        set xb [expr {$x0 + $b * $pitch + 0.3}]
        rect mcon [expr {$xa + 0.1}] [expr {$ringy - 0.085}] [expr {$xb - 0.1}] [expr {$ringy + 0.085}]
        rect metal1 $xa 29.1 $xb [expr {$ringy + 0.12}]
        rect via1 [expr {$xa + 0.1}] 29.2 [expr {$xb - 0.1}] 29.8
    }
    foreach i {0 77} {
        set x [expr {$x0 + $i * $pitch}]
        rect metal1 [expr {$x - 0.125}] [expr {$ringy}] [expr {$x + 0.125}] $bot2
    }

    # signal ends of the resistors drop in met1 to their tracks
    foreach {i y} {23 28.35 24 27.35 78 26.35} {
        set x [expr {$x0 + $i * $pitch}]
        rect metal1 [expr {$x - 0.125}] [expr {$y - 0.2}] [expr {$x + 0.125}] $bot2
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # xr's far end to the vdd strap
    set x [expr {$x0 + 86 * $pitch}]
    rect metal1 [expr {$x - 0.125}] [expr {$top2 - 1.0}] 74.0 $top2

    # detector and timer caps over the resistors, timer units either side
    # top plates reach their tracks through met4 tabs below the bottom plates
    set cy 41.1
    foreach {name cx net} {xtimer_a 12.13 tmr xc 37.19 det xtimer_b 62.25 tmr} {
        control_device $name sky130_fd_pr__cap_mim_m3_1 {w 22 l 22 nx 1 ny 1} $cx $cy
        rect metal3 [expr {$cx - 11.93}] 29.1 [expr {$cx + 11.93}] [expr {$cy - 11.1}]
        rect via2 [expr {$cx - 11.7}] 29.2 [expr {$cx + 11.7}] 29.8
    }
    foreach {tx y} {8.0 27.35 30.0 26.35 60.0 27.35} {
        rect metal4 $tx [expr {$y - 0.35}] [expr {$tx + 1.0}] 31.5
        rect via3 [expr {$tx + 0.1}] [expr {$y - 0.25}] [expr {$tx + 0.9}] [expr {$y + 0.25}]
        rect metal3 $tx [expr {$y - 0.35}] [expr {$tx + 1.0}] [expr {$y + 0.35}]
        rect via2 [expr {$tx + 0.2}] [expr {$y - 0.16}] [expr {$tx + 0.8}] [expr {$y + 0.16}]
    }

    # ports on the east edge, det on the west edge
    foreach {name layer x1 y1 x2 y2} [list \
        vss metal2 [expr {$width - 1.0}] 0 $width 5.2 \
        pgate metal3 [expr {$width - 1.0}] 5.6 $width 7.6 \
        vdd metal1 [expr {$width - 1.0}] 13.2 $width 19.2 \
        ngate metal2 [expr {$width - 1.0}] 23.1 $width 25.6 \
    ] {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
    }
    rect metal3 0 26.0 3.55 26.7
    box 0um 26.0um 1.0um 26.7um
    label det c metal3

    select clear
    snap $savesnap
    popstack
}

proc trigger_place {kind name nf x y} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $name \
        w 6 l 0.5 nf $nf m 1 guard 1 topc 1 botc 0 viagt 100
    select cell $name
    move to {*}[format "%.3fum %.3fum" $x $y]
    select clear
}

# Straps one device placed with its lower-left corner at x y. Output teeth
# run down into the spine below output_top, rail teeth and the guard ring go
# up into the spine above rail_bottom, and the gate bar rises to met3 at every
# output column.
proc trigger_strap {kind nf x y output_top rail_bottom} {
    # generator geometry from the instance's corner, fingers on a 0.79 um pitch
    set geometry [dict create \
        nfet {column 0.995 diff 0.98 gate0 1.16 gate1 1.62 bar0 7.14 bar1 7.45 \
              ring 7.80 ringx 0.35 width 1.99} \
        pfet {column 1.145 diff 1.13 gate0 1.31 gate1 1.77 bar0 7.335 bar1 7.645 \
              ring 8.00 ringx 0.50 width 2.29}]
    dict with geometry $kind {}
    set pitch 0.79
    set diff0 [expr {$y + $diff}]
    set diff1 [expr {$diff0 + 6.0}]
    set right [expr {$x + $width + $nf * $pitch}]

    # Even columns go to the rail and odd ones to the output, so pt and nt
    # carry the inner 20 or 50 columns and the smaller drain junction.
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + $column + $k * $pitch}]
        rect metal1 [expr {$cx - 0.25}] $diff0 [expr {$cx + 0.25}] $diff1
        rect via1 [expr {$cx - 0.15}] [expr {$diff0 + 0.12}] \
            [expr {$cx + 0.15}] [expr {$diff1 - 0.23}]
        if {$k % 2} {
            rect metal2 [expr {$cx - 0.25}] [expr {$output_top - 0.5}] \
                [expr {$cx + 0.25}] [expr {$diff1 - 0.08}]
        } else {
            rect metal2 [expr {$cx - 0.25}] $diff0 \
                [expr {$cx + 0.25}] [expr {$rail_bottom + 0.5}]
        }
    }

    # gate bar
    set bar0 [expr {$y + $bar0}]
    set bar1 [expr {$y + $bar1}]
    set barc [expr {($bar0 + $bar1) / 2.0}]
    rect metal1 [expr {$x + $gate0}] $bar0 \
        [expr {$x + $gate1 + ($nf - 1) * $pitch}] $bar1
    for {set k 1} {$k < $nf} {incr k 2} {
        set cx [expr {$x + $column + $k * $pitch}]
        rect metal2 [expr {$cx - 0.23}] [expr {$barc - 0.23}] \
            [expr {$cx + 0.23}] [expr {$barc + 0.23}]
        rect via1 [expr {$cx - 0.13}] [expr {$barc - 0.13}] \
            [expr {$cx + 0.13}] [expr {$barc + 0.13}]
        rect via2 [expr {$cx - 0.14}] [expr {$barc - 0.14}] \
            [expr {$cx + 0.14}] [expr {$barc + 0.14}]
    }

    # guard ring
    rect metal1 [expr {$x + $ringx}] [expr {$y + $ring}] \
        [expr {$right - $ringx}] [expr {$rail_bottom + 0.42}]
    rect via1 [expr {$x + $ringx + 0.1}] [expr {$rail_bottom + 0.08}] \
        [expr {$right - $ringx - 0.1}] [expr {$rail_bottom + 0.34}]
}

# Tap ring given by the centre lines of its sides. An N+ ring (mvnsd) sits
# in a 1.4 um N-well, a P+ ring (mvpsd) in the substrate.
proc trigger_ring {tap west south east north} {
    set contact [string map {sd sc} $tap]
    foreach {x1 y1 x2 y2} [list \
            $west $south $west $north  $east $south $east $north \
            $west $south $east $south  $west $north $east $north] {
        if {$tap eq "mvnsd"} {
            rect nwell [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] \
                [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
        }
        rect $tap [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] \
            [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
        rect locali [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] \
            [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
        rect metal1 [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] \
            [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    }

    # Contacts stop short of the corners, so that no cut array is made in an L.
    foreach {x1 y1 x2 y2} [list \
            $west [expr {$south + 0.6}] $west [expr {$north - 0.6}] \
            $east [expr {$south + 0.6}] $east [expr {$north - 0.6}] \
            [expr {$west + 0.6}] $south [expr {$east - 0.6}] $south \
            [expr {$west + 0.6}] $north [expr {$east - 0.6}] $north] {
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] \
            [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] \
            [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
}

proc draw_trigger {} {
    cellname create core_trigger
    load core_trigger

    # pt and nt leave on the south edge, which faces the scr. The source and
    # the tie sit west, the sink east, and vdd and vss leave on the north edge.
    set pitch 0.79
    set base 5.32
    set source_width [expr {2.29 + 40 * $pitch}]
    set tie_width [expr {1.99 + 16 * $pitch}]
    set sink_width [expr {1.99 + 100 * $pitch}]

    set source_x 1.1

    # The n-well ring stays 2.1 um from the source's well, because an HV
    # N-well needs 2.0 um to any other N-well unless the two are merged.
    set ring_west [expr {$source_x + $source_width + 2.8}]
    set tie_x [expr {$ring_west + 1.01}]
    set sink_x [expr {$tie_x + $tie_width + 0.1}]
    set ring_east [expr {$sink_x + $sink_width + 1.01}]
    set right [expr {$ring_east + 0.7}]
    set output_top [expr {$base + 0.68}]
    set rail_bottom [expr {$base + 7.9}]
    set top [expr {$base + 13.7}]
    set gate0 [expr {$base + 6.3}]
    set gate1 [expr {$base + 8.3}]

    # devices
    trigger_place pfet xsource 40 $source_x [expr {$base - 0.15}]
    trigger_place nfet xtie 16 $tie_x $base
    trigger_place nfet xsink 100 $sink_x $base

    # The tie and the sink share one N-well ring on vdd outside their own P+
    # rings. It collects the electrons that they or the scr inject before
    # these reach the source's well. The source's well is ringed by a P+ ring
    # on vss, back to back with its own N+ ring.
    trigger_ring mvnsd $ring_west [expr {$base - 1.0}] $ring_east [expr {$base + 9.25}]
    set guard_east [expr {$source_x + $source_width + 0.68}]
    trigger_ring mvpsd [expr {$source_x - 0.68}] [expr {$base - 0.83}] \
        $guard_east [expr {$base + 9.15}]

    # Every column is strapped with 0.5 um of met1 and 0.5 um of met2 and a
    # row of via1. At 100 mA a source strap carries 5 mA and a sink strap
    # 2 mA, and a tie strap carries 2.5 mA of a 20 mA kick into pt.
    trigger_strap pfet 40 $source_x [expr {$base - 0.15}] $output_top $rail_bottom
    trigger_strap nfet 16 $tie_x $base $output_top $rail_bottom
    trigger_strap nfet 100 $sink_x $base $output_top $rail_bottom

    # Each spine is 6 um of met2 with 6 um of met3 above it, because up to
    # 100 mA runs along it. The outer 1 um strip carries no via2 and holds the
    # port label.
    set pt_east [expr {$tie_x + 0.995 + 15 * $pitch + 0.45}]
    set nt_west [expr {$sink_x + 0.995 + $pitch - 0.45}]
    set vdd_east [expr {$ring_west + 0.31}]
    set vss_west [expr {$vdd_east + 0.45}]
    set floor [expr {$gate1 + 0.45}]
    foreach {x1 y1 x2 y2} [list \
            0.0 0.0 $pt_east $output_top  $nt_west 0.0 $right $output_top] {
        rect metal2 $x1 $y1 $x2 $y2
        rect metal3 $x1 $y1 $x2 $y2
        rect via2 [expr {$x1 + 0.2}] 1.2 [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    foreach {x1 x2} [list 0.0 $vdd_east $vss_west $right] {
        rect metal2 $x1 $rail_bottom $x2 $top
        rect metal3 $x1 $floor $x2 $top
        rect via2 [expr {$x1 + 0.2}] [expr {$floor + 0.2}] \
            [expr {$x2 - 0.2}] [expr {$top - 1.2}]
    }

    # n-well ring to vdd
    rect via1 [expr {$ring_west - 0.13}] [expr {$rail_bottom + 0.15}] \
        [expr {$ring_west + 0.13}] [expr {$base + 9.2}]

    # The source's p+ ring crosses the n-well ring on met3 to reach vss at the
    # tie's first rail column.
    set tie_rail [expr {$tie_x + 0.995}]
    rect metal2 [expr {$guard_east - 0.23}] [expr {$base + 2.2}] \
        [expr {$guard_east + 0.23}] [expr {$base + 4.8}]
    rect via1 [expr {$guard_east - 0.13}] [expr {$base + 2.3}] \
        [expr {$guard_east + 0.13}] [expr {$base + 4.7}]
    foreach x [list $guard_east $tie_rail] {
        rect via2 [expr {$x - 0.14}] [expr {$base + 2.3}] \
            [expr {$x + 0.14}] [expr {$base + 4.7}]
    }
    rect metal3 [expr {$guard_east - 0.35}] [expr {$base + 2.1}] \
        [expr {$tie_rail + 0.35}] [expr {$base + 4.9}]

    # gate lines
    set pgate_east [expr {$tie_x + 0.995 + 15 * $pitch + 0.5}]
    set ngate_west [expr {$sink_x + 0.995 + $pitch - 0.5}]
    rect metal3 0.0 $gate0 $pgate_east $gate1
    rect metal3 $ngate_west $gate0 $right $gate1

    # ports
    set ports [list \
        vdd metal2 0.0 [expr {$top - 1.0}] $vdd_east $top \
        vss metal2 $vss_west [expr {$top - 1.0}] $right $top \
        pgate metal3 0.0 $gate0 2.0 $gate1 \
        ngate metal3 [expr {$right - 2.0}] $gate0 $right $gate1 \
        pt metal2 0.0 0.0 $pt_east 1.0 \
        nt metal2 $nt_west 0.0 $right 1.0]
    foreach {name layer x1 y1 x2 y2} $ports {
        box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
        label $name c $layer
        port make
    }
    select clear
}

# Coordinates are those of the devices' drawn layers. Each generated cell
# carries pwell 0.055 um beyond its implants, which sets Magic's bounding
# box, so everything painted here moves by that margin.
proc diodes_rect {layer x1 y1 x2 y2} {
    set margin 0.055
    box [format %.3fum [expr {$x1 + $margin}]] [format %.3fum [expr {$y1 + $margin}]] \
        [format %.3fum [expr {$x2 + $margin}]] [format %.3fum [expr {$y2 + $margin}]]
    paint $layer
}

proc diodes_place {name device parameters x y} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# mcon and met1 along one li centre line
proc diodes_line_metal {x1 y1 x2 y2} {
    diodes_rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    diodes_rect metal1 [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
}

# mcon and met1 over a generator ring whose li centre lines are given
proc diodes_ring_metal {x1 y1 x2 y2} {
    diodes_line_metal $x1 $y1 $x2 $y1
    diodes_line_metal $x1 $y2 $x2 $y2
    diodes_line_metal $x1 $y1 $x1 $y2
    diodes_line_metal $x2 $y1 $x2 $y2
}

# Straps a pd2nw array drawn with doverlap 1 and its lower-left corner at
# (x0, y0) as two combs that never overlap in plan: the stripes are
# collected by a bus at the bottom and the N+ taps by a bus at the top.
# Stripe fingers carry met2 and met3 over the lower split of their length
# and tap fingers over the rest, 0.3 um higher. Fingers of both nets side
# by side on met2 or met3 would couple about 0.08 fF/um. A split of 0 keeps
# both combs on met1.
proc diodes_comb_pd2nw {x0 y0 nx ny {split 0.42} {met3_right 1e6}} {
    set pitch 1.35
    set row 10.85
    set tap_first [expr {$x0 + 0.9}]
    set tap_last [expr {$tap_first + $nx * $pitch}]
    set row_first [expr {$y0 + 0.9}]
    set row_last [expr {$row_first + $ny * $row}]
    set x1 [expr {$x0 + $pitch * $nx + 1.8}]
    set stripe_bottom [expr {$row_first + 0.425}]
    set stripe_top [expr {$row_last - 0.425}]
    set stripe_bus [expr {$y0 + 0.52}]
    set tap_bus [expr {$row_last + 0.38}]
    set stripe_end [expr {$stripe_bottom + $split * ($stripe_top - $stripe_bottom)}]
    set tap_start [expr {$stripe_end + 0.3}]

    # stripe bus
    foreach layer {metal1 metal2 metal3} {
        diodes_rect $layer [expr {$x0 + 0.52}] $stripe_bus [expr {$x1 - 0.52}] $stripe_bottom
    }
    foreach layer {via1 via2} {
        diodes_rect $layer [expr {$x0 + 0.62}] [expr {$stripe_bus + 0.1}] [expr {$x1 - 0.62}] [expr {$stripe_bottom - 0.1}]
    }

    # stripe fingers
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$tap_first + 0.675 + $i * $pitch}]
        for {set j 1} {$j < $ny} {incr j} {
            set y [expr {$row_first + $j * $row}]
            diodes_rect metal1 [expr {$x - 0.22}] [expr {$y - 0.425}] [expr {$x + 0.22}] [expr {$y + 0.425}]
        }
        if {$split > 0} {
            diodes_rect metal2 [expr {$x - 0.22}] $stripe_bottom [expr {$x + 0.22}] $stripe_end
            diodes_rect metal3 [expr {$x - 0.22}] $stripe_bottom [expr {$x + 0.22}] $stripe_end
            diodes_rect via1 [expr {$x - 0.13}] [expr {$stripe_bottom - 0.1}] [expr {$x + 0.13}] [expr {$stripe_end - 0.05}]
            diodes_rect via2 [expr {$x - 0.14}] [expr {$stripe_bottom - 0.1}] [expr {$x + 0.14}] [expr {$stripe_end - 0.05}]
        }
    }

    # tap bus
    set bus_right [expr {min($x1 - 0.66, $met3_right)}]
    diodes_rect mcon [expr {$tap_first - 0.085}] [expr {$row_last - 0.085}] [expr {$tap_last + 0.085}] [expr {$row_last + 0.085}]
    diodes_rect metal1 [expr {$x0 + 0.52}] [expr {$stripe_top + 0.14}] [expr {$x1 - 0.52}] $tap_bus
    diodes_rect metal2 [expr {$x0 + 0.52}] [expr {$stripe_top + 0.14}] [expr {$x1 - 0.66}] $tap_bus
    diodes_rect metal3 [expr {$x0 + 0.52}] [expr {$stripe_top + 0.14}] $bus_right $tap_bus
    diodes_rect via1 [expr {$x0 + 0.62}] [expr {$stripe_top + 0.24}] [expr {$x1 - 0.76}] [expr {$tap_bus - 0.1}]
    diodes_rect via2 [expr {$x0 + 0.62}] [expr {$stripe_top + 0.24}] [expr {$bus_right - 0.1}] [expr {$tap_bus - 0.1}]

    # tap fingers
    for {set k 0} {$k <= $nx} {incr k} {
        set x [expr {$tap_first + $k * $pitch}]
        diodes_rect mcon [expr {$x - 0.085}] [expr {$stripe_bottom + 0.2}] [expr {$x + 0.085}] $row_last
        diodes_rect metal1 [expr {$x - 0.16}] [expr {$stripe_bottom + 0.14}] [expr {$x + 0.16}] $tap_bus
        if {$split <= 0} {
            continue
        }
        diodes_rect metal2 [expr {$x - 0.17}] $tap_start [expr {$x + 0.17}] $tap_bus
        diodes_rect via1 [expr {$x - 0.13}] [expr {$tap_start + 0.05}] [expr {$x + 0.13}] [expr {$tap_bus - 0.1}]
        if {$x + 0.17 <= $met3_right} {
            diodes_rect metal3 [expr {$x - 0.17}] $tap_start [expr {$x + 0.17}] $tap_bus
            diodes_rect via2 [expr {$x - 0.14}] [expr {$tap_start + 0.05}] [expr {$x + 0.14}] [expr {$tap_bus - 0.1}]
        }
    }

    # guard ring
    set y1 [expr {$y0 + $row * $ny + 1.8}]
    diodes_ring_metal [expr {$x0 + 0.21}] [expr {$y0 + 0.21}] [expr {$x1 - 0.21}] [expr {$y1 - 0.21}]
}

# N+ tap ring in its own N-well, centre lines given, without metal
proc diodes_nwell_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        diodes_rect nwell [expr {$a - 0.55}] [expr {$b - 0.55}] [expr {$c + 0.55}] [expr {$d + 0.55}]
        diodes_rect nsd [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        diodes_rect nsc [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        diodes_rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
    }
}

proc draw_diodes {} {
    cellname create core_diodes
    load core_diodes

    # block edges
    set left -0.055
    set bottom -0.055
    set right 42.605
    set top 36.255
    set d1_x 0.0
    set d1_y 0.0
    set d2_x 0.0
    set d2_y 12.7
    set up_x 33.45
    set up_y 0.0
    set dn_x 35.4
    set dn_y 17.7

    # devices
    # Wells sit 1.32 um apart, so the P+ guard rings of neighbours keep
    # 0.3 um between their diffusions and need no merging.
    diodes_place xd1 sky130_fd_pr__diode_pd2nw_05v5 {w 0.5 l 10 nx 12 ny 1 doverlap 1} $d1_x $d1_y
    diodes_place xd2 sky130_fd_pr__diode_pd2nw_05v5 {w 0.5 l 10 nx 20 ny 2 doverlap 1} $d2_x $d2_y
    diodes_place xup sky130_fd_pr__diode_pd2nw_05v5 {w 0.5 l 10 nx 5 ny 1 doverlap 1} $up_x $up_y
    diodes_place xdn sky130_fd_pr__diode_pw2nd_05v5 {w 0.5 l 12 nx 2 ny 1 doverlap 0} $dn_x $dn_y

    # straps
    # A d1 finger of either comb carries 111 mA where it meets its bus: the
    # stripes on 1.32 um of met1 to met3 (84 mA/um), the taps on 1.0 um
    # (111 mA/um). Where a finger drops to met1 alone at the split, the
    # stripe carries 64 mA on 0.44 um (145 mA/um) and the tap 50 mA on
    # 0.32 um (157 mA/um), falling to zero at its far end. A d2 finger runs
    # through both rows and carries 66 mA. These stay above 20 mA/um
    # because every extra layer of one comb beside the other adds coupling
    # to the diode. The last d1 tap finger has a stripe on one side only
    # and carries half as much, so it stays off met3 to save coupling.
    diodes_comb_pd2nw $d1_x $d1_y 12 1 0.42 [expr {$d1_x + 16.9}]
    diodes_comb_pd2nw $d2_x $d2_y 20 2
    # d_up carries 20 mA per stripe, 45 mA/um on the stripes' met1 and
    # 62 mA/um on the taps' met1, so it keeps both combs on met1. vdd
    # leaves the tap bus on met2, which needs met3 over 1.2 um only.
    diodes_comb_pd2nw $up_x $up_y 5 1 0 [expr {$up_x + 1.2}]

    # guard rings of neighbours
    diodes_rect metal1 0.04 12.27 17.96 13.08
    diodes_rect metal1 28.42 12.27 [expr {$up_x + 0.38}] 13.08

    # n1 from d1 taps to d2 stripes
    # The pulse crosses 17 um of met2 and met3, 78 mA/um.
    diodes_rect metal2 0.52 11.465 17.48 14.025
    diodes_rect metal3 $left 11.465 17.48 14.025
    diodes_rect via2 0.62 11.565 17.38 13.925

    # pad_string
    # 78 mA/um on met3 where it leaves d1 across 17 um.
    diodes_rect metal3 0.52 $bottom 17.48 1.325
    diodes_rect metal3 $left $bottom 19.945 0.445

    # anode
    # 44 mA/um on met3 at the 30.5 um edge.
    diodes_rect metal3 $left 35.015 28.28 $top
    diodes_rect metal3 28.28 35.755 30.5 $top

    # pad_up
    # 100 mA leaves the stripe bus on 0.8 um of met2 and met3, 62 mA/um.
    diodes_rect metal2 41.4 [expr {$up_y + 0.52}] $right [expr {$up_y + 1.325}]
    diodes_rect metal3 41.4 [expr {$up_y + 0.52}] $right [expr {$up_y + 1.325}]
    diodes_rect via2 41.5 [expr {$up_y + 0.62}] 42.5 [expr {$up_y + 1.225}]
    diodes_rect metal3 42.105 [expr {$up_y + 0.52}] $right [expr {$up_y + 10.55}]

    # d_dn stripes and the outer sides of its P+ rings
    # Each N+ stripe takes 665 mA of the NS pulse through about 36 via1 and
    # 29 via2, 18 to 23 mA per via, which the drawn area and perimeter allow
    # no more room for. Only the outer side of each P+ ring carries metal,
    # so pad_dn can spread between the stripes without covering vss. The
    # inner sides stay on li, which costs each diode about half of its
    # pwell contact. Each outer side is widened away from the stripes and
    # meets vss met2 1.1 um out, which keeps that met2 0.9 um from pad_dn.
    set dn_left [expr {$dn_x + 0.885}]
    set dn_right [expr {$dn_x + 3.045}]
    set dn_bottom [expr {$dn_y + 0.635}]
    set dn_top [expr {$dn_y + 12.635}]
    foreach x [list $dn_left $dn_right] {
        diodes_rect via1 [expr {$x - 0.13}] [expr {$dn_bottom + 0.1}] [expr {$x + 0.13}] [expr {$dn_top - 0.1}]
        diodes_rect metal2 [expr {$x - 0.16}] [expr {$dn_bottom + 0.05}] [expr {$x + 0.16}] [expr {$dn_top - 0.05}]
        diodes_rect via2 [expr {$x - 0.14}] [expr {$dn_bottom + 0.1}] [expr {$x + 0.14}] [expr {$dn_top - 0.1}]
    }
    foreach {x side} [list [expr {$dn_left - 0.675}] -1 [expr {$dn_right + 0.675}] 1] {
        diodes_rect mcon [expr {$x - 0.085}] [expr {$dn_y + 0.125}] [expr {$x + 0.085}] [expr {$dn_y + 13.145}]
        set inner [expr {$x - $side * 0.115}]
        set outer [expr {$x + $side * 0.81}]
        diodes_rect metal1 [expr {min($inner, $outer)}] [expr {$dn_y + 0.04}] [expr {max($inner, $outer)}] [expr {$dn_y + 13.23}]
        set via [expr {$x + $side * 0.615}]
        diodes_rect via1 [expr {$via - 0.13}] [expr {$dn_y + 0.2}] [expr {$via + 0.13}] [expr {$dn_y + 13.19}]
    }

    # pad_dn plate between the outer ring sides, out at the bottom
    # 1.33 A leaves the stripes on 2.6 um of met2 and met3 and 2.8 um of
    # met1, 169 mA/um. Met1 stops 4.2 um up the stripes, where 0.87 A is
    # left for met2 and met3 (169 mA/um). The band to the edge is 4.4 um of
    # met2 and met3, 151 mA/um. Met1 elsewhere would add 2.4 fF to vss.
    set band_bottom [expr {$dn_y - 4.6}]
    set band_top [expr {$dn_y - 0.2}]
    set plate_top [expr {$dn_y + 13.23}]
    diodes_rect metal1 [expr {$dn_left - 0.3}] $band_bottom [expr {$dn_right + 0.3}] [expr {$dn_bottom + 4.2}]
    diodes_rect via1 [expr {$dn_left - 0.2}] [expr {$band_bottom + 0.1}] [expr {$dn_right + 0.2}] [expr {$band_top - 0.1}]
    foreach layer {metal2 metal3} {
        diodes_rect $layer [expr {$dn_left - 0.2}] $band_bottom [expr {$dn_right + 0.2}] $plate_top
        diodes_rect $layer [expr {$dn_left - 0.2}] $band_bottom $right $band_top
    }
    diodes_rect via2 [expr {$dn_left - 0.1}] [expr {$band_bottom + 0.1}] [expr {$right - 0.1}] [expr {$band_top - 0.1}]
    diodes_rect metal3 42.105 $band_bottom $right 23.3

    # n-well ring of d_dn
    # Its met1 stops 0.3 um short of pad_dn, so the ring is closed on li
    # under the band.
    set ring_left [expr {$dn_x - 1.05}]
    set ring_right [expr {$dn_x + 4.98}]
    set ring_bottom [expr {$dn_y - 1.05}]
    set ring_top [expr {$dn_y + 14.32}]
    diodes_nwell_ring $ring_left $ring_bottom $ring_right $ring_top
    diodes_line_metal $ring_left $ring_bottom $ring_left $ring_top
    diodes_line_metal $ring_left $ring_top $ring_right $ring_top
    diodes_line_metal $ring_left $ring_bottom [expr {$dn_left - 0.77}] $ring_bottom
    diodes_line_metal $ring_right [expr {$band_top + 0.47}] $ring_right $ring_top

    # vdd from d_up taps to the n-well ring and on to the right edge
    set stub_bottom [expr {$ring_top - 3.5}]
    diodes_rect metal2 34.0 11.465 35.4 [expr {$ring_bottom + 0.18}]
    diodes_rect via1 34.25 [expr {$ring_bottom - 0.13}] 35.3 [expr {$ring_bottom + 0.13}]
    diodes_rect metal1 [expr {$ring_right - 0.17}] $stub_bottom $right [expr {$ring_top + 0.17}]
    diodes_rect via1 42.1 [expr {$stub_bottom + 0.1}] 42.505 [expr {$ring_top + 0.07}]
    diodes_rect metal2 42.0 [expr {$stub_bottom - 0.1}] $right $top
    diodes_rect metal3 42.1 23.6 $right $top
    diodes_rect via2 42.2 $stub_bottom 42.505 36.15

    # vss field left of d_dn, over it and down its right side
    # The right column carries 665 mA on 2.15 um of met2 and 1.8 um of
    # met3, 168 mA/um at its top. The NS pulse enters through the 10.8 um
    # port at 123 mA/um on met3.
    set field_bottom [expr {$ring_bottom + 0.48}]
    set field_right [expr {$dn_left - 1.105}]
    set column_left [expr {$dn_right + 1.105}]
    diodes_rect metal2 28.42 $field_bottom $field_right $top
    diodes_rect metal2 28.42 [expr {$plate_top + 0.32}] 41.7 $top
    diodes_rect metal2 $column_left [expr {$dn_y + 0.12}] 41.7 $top
    diodes_rect via1 28.46 [expr {$field_bottom + 0.1}] 28.72 35.5
    diodes_rect metal3 30.9 $field_bottom [expr {$field_right - 0.4}] $top
    diodes_rect metal3 30.9 [expr {$plate_top + 0.47}] 41.7 $top
    diodes_rect metal3 [expr {$column_left + 0.05}] [expr {$dn_y + 0.25}] 41.4 $top
    diodes_rect via2 30.95 [expr {$field_bottom + 0.05}] [expr {$field_right - 0.45}] 36.15
    diodes_rect via2 30.95 [expr {$plate_top + 0.52}] 41.65 36.15
    diodes_rect via2 [expr {$column_left + 0.1}] [expr {$dn_y + 0.3}] 41.35 36.15

    # ports
    foreach {name layer x1 y1 x2 y2} [list \
        pad_string metal3 $left $bottom 19.945 0.445 \
        n1 metal3 $left 11.68 0.445 13.27 \
        anode metal3 $left 35.755 30.5 $top \
        vss metal3 30.9 35.755 41.7 $top \
        pad_up metal3 42.105 0.52 $right 10.55 \
        pad_dn metal3 42.105 $band_bottom $right 23.3 \
        vdd metal3 42.105 23.6 $right $top \
    ] {
        diodes_rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
}

proc draw_bleed {} {
    cellname create core_bleed
    pushstack core_bleed

    # one serpentine of 470 bars, 42.432 um each, l = 20000 um with the bends
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xbleed {*}{l 42.432 nx 470 snake 1 guard 1}
    select cell xbleed
    move to 0um 3um
    set width [expr {[lindex [box values] 2] * 0.005}]
    select clear

    # vdd end, first bar
    rect mcon 0.83 3.90 1.18 5.90
    rect metal1 0.70 0.30 1.31 5.99
    rect via1 0.70 0.40 1.31 1.60
    rect metal2 0.00 0.00 4.00 2.00
    label vdd c metal2

    # vss end, last bar, and the guard ring
    set right [expr {$width - 0.83}]
    rect mcon [expr {$right - 0.35}] 3.90 $right 5.90
    rect mcon [expr {$right - 16.35}] 3.18 [expr {$right - 6.35}] 3.35
    rect metal1 [expr {$right - 16.45}] 3.12 [expr {$right + 0.13}] 3.41
    rect metal1 [expr {$right - 0.48}] 0.30 [expr {$right + 0.13}] 5.99
    rect via1 [expr {$right - 0.48}] 0.40 [expr {$right + 0.13}] 1.60
    rect metal2 [expr {$width - 4.0}] 0.00 $width 2.00
    label vss c metal2

    select clear
    popstack
}

proc core_place {cell name x y {orient ""}} {
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x $y $x $y]
    getcell $cell
    identify $name
    if {$orient ne ""} {
        $orient
        select cell $name
        move to {*}[format "%.3fum %.3fum" $x $y]
    }
    select clear
}

proc core_label {name layer x1 y1 x2 y2} {
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" $x1 $y1 $x2 $y2]
    label $name c $layer
    port make
}

proc draw_core {} {
    draw_control
    draw_trigger
    draw_diodes
    draw_bleed
    cellname create druvane_core
    load druvane_core

    # a long, low core along the scr: anode, pt and nt leave on the north
    # edge, which faces it, and the pad nets on the south edge
    set top 52.345
    set trigger_y [expr {$top - 19.02}]
    core_place core_diodes xdiodes 0 0
    core_place core_trigger xtrigger 74 $trigger_y upsidedown
    core_place core_control xcontrol 214 0 sideways
    core_place core_bleed xbleed 294 0
    set right 685.28

    # anode, 30 um of met3 and met4 up to the north edge
    rect metal3 0.055 36.31 30.555 $top
    rect metal4 0.055 36.7 30.555 $top
    rect via3 0.3 36.9 30.3 [expr {$top - 0.3}]

    # pad_up and pad_dn down to the south edge
    rect metal3 42.4 0.575 52.0 10.605
    rect metal3 43.1 0 52.0 10.605
    rect metal3 42.4 13.155 66.0 22.9
    rect metal3 54.0 0 66.0 22.9

    # supply buses on met5
    rect metal5 80.0 2.0 $right 10.0
    rect metal5 80.0 13.0 $right 23.0

    # vdd: the rail diode's well, the source's rail, the control block, the bleed
    rect metal3 42.4 24.1 74.5 36.31
    rect metal4 95.0 13.0 105.0 38.3
    rect via3 95.2 33.6 104.8 38.0
    rect via4 95.2 13.3 104.8 22.7
    rect metal2 214.0 14.0 216.0 19.0
    rect via1 214.2 14.2 215.8 18.8
    rect metal3 214.0 14.0 216.0 19.0
    rect via2 214.2 14.2 215.8 18.8
    rect metal4 214.0 14.0 216.0 19.0
    rect via3 214.2 14.2 215.8 18.8
    rect via4 214.2 14.3 215.8 18.7
    rect metal3 294.0 0 298.0 2.0
    rect via2 294.2 0.2 297.8 1.8
    rect metal4 294.0 0 298.0 23.0
    rect via3 294.2 0.2 297.8 1.8
    rect via4 294.2 13.3 297.8 22.7

    # vss: the string's guard rings, the trigger's rail, the control block, the bleed
    rect metal3 30.955 36.31 41.755 46.0
    rect metal4 30.955 41.5 120.0 46.0
    rect via3 31.2 41.7 41.5 45.8
    rect metal4 114.0 33.4 120.0 46.0
    rect via3 114.2 33.6 119.8 38.0
    rect metal4 190.0 2.0 200.0 38.3
    rect via3 190.2 33.6 199.8 38.0
    rect via4 190.2 2.3 199.8 9.7
    rect metal3 214.0 0 217.6 5.0
    rect via2 214.2 0.3 217.4 4.7
    rect metal4 214.0 0 217.6 5.0
    rect via3 214.2 0.3 217.4 4.7
    rect via4 214.2 2.3 217.4 4.7
    rect metal3 681.28 0 685.28 2.0
    rect via2 681.48 0.2 685.08 1.8
    rect metal4 681.28 0 685.28 10.0
    rect via3 681.48 0.2 685.08 1.8
    rect via4 681.48 2.3 685.08 9.7

    # ngate from the control block's west edge to the sink's gate line
    rect metal3 210.0 38.725 213.0 40.725
    rect metal3 211.0 23.1 213.0 40.725
    rect metal2 211.0 23.1 215.0 25.6
    rect via2 211.1 23.2 212.9 25.5

    # pgate under the trigger block, up to the source's gate line
    rect metal3 76.0 5.6 215.0 7.6
    rect metal4 76.0 5.6 78.0 40.725
    rect via3 76.2 5.8 77.8 7.4
    rect via3 76.2 38.9 77.8 40.5

    # ports
    core_label pad_string metal3 0.055 0 20.0 0.5
    core_label pad_up metal3 43.1 0 52.0 0.5
    core_label pad_dn metal3 54.0 0 66.0 0.5
    core_label n1 metal3 0.055 11.735 0.5 13.325
    core_label anode metal3 0.055 [expr {$top - 0.5}] 30.555 $top
    core_label pt metal2 74.0 [expr {$top - 1.0}] 126.0 $top
    core_label nt metal2 129.0 [expr {$top - 1.0}] 210.23 $top
    core_label vdd metal5 [expr {$right - 1.0}] 13.0 $right 23.0
    core_label vss metal5 [expr {$right - 1.0}] 2.0 $right 10.0

    # inner nets the benches probe
    box 289.0um 26.0um 290.0um 26.7um
    label det c metal3
    box 211.0um 30.0um 213.0um 31.0um
    label ngate c metal3
    box 100.0um 5.6um 101.0um 7.6um
    label pgate c metal3
}

# writes build/gds/druvane_core.gds when run from the project's root
if {[catch {
    draw_core
    select top cell
    file mkdir build/gds
    gds write build/gds/druvane_core.gds
} message]} {
    puts stderr "druvane_core.tcl: $message"
    exit 1
}
quit -noprompt
