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

# Paths tally, written beside the GDS. The procs that paint a junction, a
# cut array or a metal run add it here, so an item left out of the drawing
# drops out of the tally too.
set tally_lines {}
set tally_cuts [dict create]
set tally_squares [dict create]
set tally_runs [dict create]
set ports [dict create]

# squares-grid border, size and spacing of each cut layer, from the tech file
set cut_rules {
    licon {0 0.17 0.17} mcon {0 0.17 0.19} via1 {0.055 0.15 0.17}
    via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}
}

proc tally {args} {
    lappend ::tally_lines [join $args " "]
}

proc cut_count {layer width height} {
    lassign [dict get $::cut_rules $layer] border size space
    set pitch [expr {round(($size + $space) * 1000)}]
    set count 1
    foreach extent [list $width $height] {
        set usable [expr {round(($extent - 2 * $border + $space) * 1000)}]
        set count [expr {$count * max(0, $usable / $pitch)}]
    }
    return $count
}

# Squares of a stack of layers in series along a path, each segment weighted
# by the square of its share of the pulse; the layers of one stack conduct in
# parallel.
proc tally_squares {path layers squares} {
    set key [list $path [lsort $layers]]
    set sum $squares
    if {[dict exists $::tally_squares $key]} {
        set sum [expr {$sum + [dict get $::tally_squares $key]}]
    }
    dict set ::tally_squares $key $sum
}

# A metal run at its most loaded point: the share of the path's current
# there, its width and the layers painted. Of the pieces of one run the one
# with the least cross-section is kept.
set thickness {metal1 0.36 metal2 0.36 metal3 0.845 metal4 0.845 metal5 1.26}

proc tally_run {path name share width layers} {
    set section 0.0
    foreach layer $layers {
        set section [expr {$section + $width * [dict get $::thickness $layer]}]
    }
    set key "$path $name"
    if {![dict exists $::tally_runs $key] || $section < [lindex [dict get $::tally_runs $key] 3]} {
        dict set ::tally_runs $key [list $share $width $layers $section]
    }
}

# a run painted in the current frame, its current flowing along y
proc jrun {path name share layers x1 y1 x2 y2} {
    foreach layer $layers {
        jrect $layer $x1 $y1 $x2 $y2
    }
    tally_run $path $name $share [expr {abs($x2 - $x1)}] $layers
}

proc tally_write {file} {
    set out [open $file w]
    puts $out "# generated by layout/druvane_core.tcl"
    foreach line $::tally_lines {
        puts $out $line
    }
    dict for {key run} $::tally_runs {
        lassign $run share width layers
        set names [lmap layer $layers {string map {metal met} $layer}]
        puts $out [format "run %s %.4f %.2f %s" $key $share $width [join $names ,]]
    }
    foreach path {d1 d2 d_up d_dn} {
        foreach side {pad far} {
            foreach layer {licon mcon via1 via2 via3 via4} {
                set key "$path $side $layer"
                if {[dict exists $::tally_cuts $key]} {
                    puts $out "cuts $key [dict get $::tally_cuts $key]"
                }
            }
        }
    }
    dict for {key squares} $::tally_squares {
        lassign $key path layers
        puts $out [format "squares %s %s %.3f" $path [join $layers ,] $squares]
    }
    close $out
}

# Junctions are drawn in a frame of their own, stripes along y and the far
# side north. With swap set the frame is mirrored about its diagonal, so that
# its north faces east.
set frame {0 0 0}

proc frame {x y swap} {
    set ::frame [list $x $y $swap]
}

proc jrect {layer x1 y1 x2 y2} {
    lassign $::frame ox oy swap
    if {$swap} {
        lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2
    }
    box {*}[format "%.3fum %.3fum %.3fum %.3fum" \
        [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
    paint $layer
}

# cut array, counted as Magic will cut it
proc jcut {path side type x1 y1 x2 y2} {
    jrect $type $x1 $y1 $x2 $y2
    set layer [expr {$type in {pdic ndic nsc psc} ? "licon" : $type}]
    dict incr ::tally_cuts "$path $side $layer" \
        [cut_count $layer [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]]
}

# port label, kept for the top cell too
proc jlabel {name layer x1 y1 x2 y2} {
    jrect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set area [box values]
    dict set ::ports $name [list $layer {*}[lmap v $area {expr {$v * 0.005}}]]
}

# one tap line on a centre line, its contacts stopping 0.6 um short of
# either end, so that lines meeting at a corner make no cut array in an L
proc jline {diff contact x1 y1 x2 y2 {well ""}} {
    if {$well ne ""} {
        jrect $well [expr {$x1 - 0.55}] [expr {$y1 - 0.55}] [expr {$x2 + 0.55}] [expr {$y2 + 0.55}]
    }
    jrect $diff [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    jrect locali [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    jrect metal1 [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    if {$y1 == $y2} {
        set x1 [expr {$x1 + 0.6}]
        set x2 [expr {$x2 - 0.6}]
    } else {
        set y1 [expr {$y1 + 0.6}]
        set y2 [expr {$y2 - 0.6}]
    }
    jrect $contact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    jrect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

proc jring {diff contact x1 y1 x2 y2 {well ""}} {
    jline $diff $contact $x1 $y1 $x2 $y1 $well
    jline $diff $contact $x1 $y2 $x2 $y2 $well
    jline $diff $contact $x1 $y1 $x1 $y2 $well
    jline $diff $contact $x2 $y1 $x2 $y2 $well
}

# Pad plate on met4 and met5 whose top edge is given; it reaches down until
# it holds count via4. Returns its bottom edge.
proc pad_plate {path x1 x2 top count} {
    set columns [cut_count via4 [expr {$x2 - $x1 - 0.24}] 1.18]
    set rows [expr {($count + $columns - 1) / $columns}]
    set bottom [expr {floor(($top - $rows * 1.6 + 0.17) * 100) / 100.0}]
    jrun $path pad_plate 1.0 {metal4 metal5} $x1 $bottom $x2 $top
    # met5 encloses via4 by 0.31, the squares-grid border is 0.19
    jcut $path pad via4 [expr {$x1 + 0.12}] [expr {$bottom + 0.12}] [expr {$x2 - 0.12}] [expr {$top - 0.12}]

    # the pad route lands on met5 over the plate, met4 spreads it to the via3
    tally_squares $path {met4 met5} [expr {($top - $bottom) / ($x2 - $x1) / 2.0}]
    return $bottom
}

# Far riser on met3 to met5 whose bottom edge is given, the same in reverse.
# Returns its top edge.
proc far_riser {path x1 x2 bottom count} {
    set columns [cut_count via4 [expr {$x2 - $x1 - 0.24}] 1.18]
    set rows [expr {($count + $columns - 1) / $columns}]
    set top [expr {ceil(($bottom + $rows * 1.6 - 0.17) * 100) / 100.0}]
    jrun $path riser 1.0 {metal3 metal4 metal5} $x1 $bottom $x2 $top
    jcut $path far via3 [expr {$x1 + 0.1}] [expr {$bottom + 0.1}] [expr {$x2 - 0.1}] [expr {$top - 0.1}]
    jcut $path far via4 [expr {$x1 + 0.12}] [expr {$bottom + 0.12}] [expr {$x2 - 0.12}] [expr {$top - 0.12}]

    # fan-out from the bus into the vias
    tally_squares $path {met3 met4 met5} [expr {($top - $bottom) / ($x2 - $x1) / 2.0}]
    return $top
}

# One junction, drawn in the current frame. Stripes of 0.5 um run along y
# from 0 to length, tap k is centred on x = k * pitch and stripe i lies
# between taps i and i + 1. Every stripe takes the pad from above through two
# zones on its quarter points, zone / 2 long, with two columns of via1 to
# via3; between them the stripe has met1 alone. Each tap carries the far side
# north on a finger of met1 and met2 into the far bus.
#
# The two contact columns of a tap face their stripes at the kit's 0.34 um
# and are joined by li across the gap. The gap keeps the tap's metal 0.8 um
# from the pad stack, which the kit's 1.35 um pitch cannot; the li's 0.3 to
# 0.4 um to the tap's mcon cost 30 to 40 mV at the peak.
proc junction {path kind stripes length tap_metal gap zone bus {far_met3 1}} {
    set pitch [expr {1.52 + $gap}]
    set half [expr {$gap / 2.0}]
    set edge [expr {$tap_metal / 2.0}]
    set right [expr {$stripes * $pitch}]
    set reach [expr {$length / 4.0 - $zone / 4.0}]
    set bus0 [expr {$length + 0.6}]
    set bus1 [expr {$bus0 + $bus}]
    if {$kind eq "pd2nw"} {
        lassign {pdiode pdic nsd nsc} stripe stripe_contact tap tap_contact
    } else {
        lassign {ndiode ndic psd psc} stripe stripe_contact tap tap_contact
    }
    tally junction $path $stripes $length 0.5

    # stripes and their pad stacks
    for {set i 0} {$i < $stripes} {incr i} {
        set x [expr {($i + 0.5) * $pitch}]
        jrect $stripe [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $length
        jcut $path pad $stripe_contact [expr {$x - 0.085}] 0.1 [expr {$x + 0.085}] [expr {$length - 0.1}]
        jrect locali [expr {$x - 0.085}] 0.05 [expr {$x + 0.085}] [expr {$length - 0.05}]
        jcut $path pad mcon [expr {$x - 0.085}] 0.1 [expr {$x + 0.085}] [expr {$length - 0.1}]
        jrun $path stripe_met1 [format %.4f [expr {$reach / $length / $stripes}]] metal1 \
            [expr {$x - 0.15}] 0.04 [expr {$x + 0.15}] [expr {$length - 0.04}]
        foreach centre [list [expr {$length / 4.0}] [expr {$length * 0.75}]] {
            set a [expr {$centre - $zone / 4.0}]
            set b [expr {$centre + $zone / 4.0}]
            jrect metal1 [expr {$x - 0.31}] [expr {$a - 0.05}] [expr {$x + 0.31}] [expr {$b + 0.05}]
            jcut $path pad via1 [expr {$x - 0.29}] $a [expr {$x + 0.29}] $b
            jrect metal2 [expr {$x - 0.36}] [expr {$a - 0.05}] [expr {$x + 0.36}] [expr {$b + 0.05}]
            jcut $path pad via2 [expr {$x - 0.34}] $a [expr {$x + 0.34}] $b
            jrect metal3 [expr {$x - 0.38}] [expr {$a - 0.05}] [expr {$x + 0.38}] [expr {$b + 0.05}]
            jcut $path pad via3 [expr {$x - 0.36}] $a [expr {$x + 0.36}] $b
        }
    }

    # four stretches of met1 a stripe, each reach um long
    tally_squares $path met1 [expr {4 * pow($reach, 3) / (3 * 0.3 * $length * $length * $stripes)}]

    # taps and their fingers; beyond the last pad zone, where a finger carries
    # most of its stripes' current, it takes met3 too, which keeps the hot
    # corner's rise within 150 K
    set root [expr {$length * 0.75 + $zone / 4.0 + 0.45}]
    for {set k 0} {$k <= $stripes} {incr k} {
        set x [expr {$k * $pitch}]
        set west [expr {$x - $edge}]
        set east [expr {$x + $edge}]
        if {$k > 0} {
            set west [expr {$x - $half - 0.17}]
            jrect $tap $west 0 [expr {$x - $half}] $length
            jcut $path far $tap_contact $west 0.1 [expr {$x - $half}] [expr {$length - 0.1}]
        }
        if {$k < $stripes} {
            set east [expr {$x + $half + 0.17}]
            jrect $tap [expr {$x + $half}] 0 $east $length
            jcut $path far $tap_contact [expr {$x + $half}] 0.1 $east [expr {$length - 0.1}]
        }
        jrect locali $west 0.05 $east [expr {$length - 0.05}]
        jcut $path far mcon [expr {$x - $edge + 0.03}] 0.1 [expr {$x + $edge - 0.03}] [expr {$length - 0.1}]
        jcut $path far via1 [expr {$x - $edge + 0.03}] 0.1 [expr {$x + $edge - 0.03}] [expr {$length - 0.1}]
        jrun $path tap_finger [format %.4f [expr {$root / $length / $stripes}]] {metal1 metal2} \
            [expr {$x - $edge}] 0.04 [expr {$x + $edge}] $bus1
        jrun $path tap_root [format %.4f [expr {1.0 / $stripes}]] {metal1 metal2 metal3} \
            [expr {$x - $edge}] $root [expr {$x + $edge}] $bus0
        # the root's via2 count as the path's cuts only where the far bus
        # leaves on met3; on a met2 bus they sit beside the finger
        set cut [list [expr {$x - $edge + 0.05}] [expr {$root + 0.05}] [expr {$x + $edge - 0.05}] [expr {$bus0 - 0.05}]]
        if {$far_met3} {
            jcut $path far via2 {*}$cut
        } else {
            jrect via2 {*}$cut
        }
    }

    # an inner finger takes half of each neighbour, one stripe's current
    tally_squares $path {met1 met2} [expr {$length / $tap_metal / 3.0 / $stripes}]

    # far bus
    set x1 [expr {-$edge}]
    set x2 [expr {$right + $edge}]
    jrect metal1 $x1 $bus0 $x2 $bus1
    jrect metal2 $x1 $bus0 $x2 $bus1
    jcut $path far via1 [expr {$x1 + 0.1}] [expr {$bus0 + 0.1}] [expr {$x2 - 0.1}] [expr {$bus1 - 0.1}]
    tally_squares $path {met1 met2} [expr {$bus / ($x2 - $x1)}]

    set zone [list $reach [expr {$length - $reach}]]
    return [dict create pitch $pitch right $right edge $edge zone $zone \
        bus [list $bus0 $bus1] x [list $x1 $x2]]
}

# A rail diode's pad plate over its zones, its far bus lifted to met3 and its
# riser into the supply's met5, each labelled; returns the plate's bottom
# edge and the riser's top edge
proc supply_path {path junction pad_label supply_label} {
    lassign [dict get $junction x] x1 x2
    lassign [dict get $junction bus] bus0 bus1
    set top [expr {[lindex [dict get $junction zone] 1] + 0.1}]
    set bottom [pad_plate $path $x1 $x2 $top 140]
    jlabel $pad_label metal5 [expr {$x1 + 1.0}] [expr {$bottom + 1.0}] [expr {$x1 + 3.0}] [expr {$bottom + 3.0}]
    jrect metal3 $x1 $bus0 $x2 $bus1
    jcut $path far via2 [expr {$x1 + 0.1}] [expr {$bus0 + 0.1}] [expr {$x2 - 0.1}] [expr {$bus1 - 0.1}]
    tally_squares $path met3 [expr {($bus1 - $bus0) / ($x2 - $x1)}]
    set riser [far_riser $path $x1 $x2 $bus1 140]
    jlabel $supply_label metal5 [expr {$x1 + 1.0}] [expr {$riser - 2.0}] [expr {$x2 - 1.0}] [expr {$riser - 1.0}]
    return [list $bottom $riser]
}

# Places a generated device with its lower-left corner at (x, y)
proc diodes_place {name device parameters x y} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# Coordinates are those of the generated device's drawn layers. Each
# generated cell carries pwell 0.055 um beyond its implants, which sets
# Magic's bounding box, so everything painted here moves by that margin.
proc diodes_rect {layer x1 y1 x2 y2} {
    set margin 0.055
    box [format %.3fum [expr {$x1 + $margin}]] [format %.3fum [expr {$y1 + $margin}]] \
        [format %.3fum [expr {$x2 + $margin}]] [format %.3fum [expr {$y2 + $margin}]]
    paint $layer
}

proc diodes_cut {path side layer x1 y1 x2 y2} {
    diodes_rect $layer $x1 $y1 $x2 $y2
    dict incr ::tally_cuts "$path $side $layer" [cut_count $layer [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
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

# d2, a pd2nw array drawn with doverlap 1 and its lower-left corner at
# (x0, y0), strapped as two combs: the stripes from n1 below, the taps up to
# the anode. A finger runs through both rows and carries two stripes' 67 mA,
# so both combs have met1 and met2 along their whole length (4.8 and
# 3.6 um2/A); neither net is the pad's.
proc string_comb {x0 y0 nx ny} {
    set pitch 1.35
    set row 10.85
    set tap_first [expr {$x0 + 0.9}]
    set row_first [expr {$y0 + 0.9}]
    set row_last [expr {$row_first + $ny * $row}]
    set x1 [expr {$x0 + $pitch * $nx + 1.8}]
    set stripe_bottom [expr {$row_first + 0.425}]
    set stripe_top [expr {$row_last - 0.425}]
    set share [expr {double($ny) / ($nx * $ny)}]

    # The kit draws 29 licon and 27 mcon on a 10 um stripe, 30 licon on each
    # tap column of a row and 2 on each end piece between two columns.
    set stripe_contacts [expr {$nx * $ny}]
    dict incr ::tally_cuts "d2 pad licon" [expr {$stripe_contacts * [cut_count licon 0.17 9.85]}]
    dict incr ::tally_cuts "d2 pad mcon" [expr {$stripe_contacts * [cut_count mcon 0.17 9.72]}]
    dict incr ::tally_cuts "d2 far licon" \
        [expr {($nx + 1) * $ny * [cut_count licon 0.17 10.19] + ($ny + 1) * $nx * 2}]

    # stripe bus, n1 from below
    foreach layer {metal1 metal2} {
        diodes_rect $layer [expr {$x0 + 0.52}] [expr {$y0 + 0.52}] [expr {$x1 - 0.52}] $stripe_bottom
    }
    diodes_cut d2 pad via1 [expr {$x0 + 0.62}] [expr {$y0 + 0.62}] [expr {$x1 - 0.62}] [expr {$stripe_bottom - 0.1}]

    # stripe fingers, met2 over the kit's met1 and joined across the row gap
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$tap_first + 0.675 + $i * $pitch}]
        for {set j 1} {$j < $ny} {incr j} {
            set y [expr {$row_first + $j * $row}]
            diodes_rect metal1 [expr {$x - 0.22}] [expr {$y - 0.425}] [expr {$x + 0.22}] [expr {$y + 0.425}]
        }
        diodes_rect metal2 [expr {$x - 0.22}] $stripe_bottom [expr {$x + 0.22}] [expr {$stripe_top - 0.14}]
        tally_run d2 stripe_finger [format %.4f $share] 0.44 {metal1 metal2}
        for {set j 0} {$j < $ny} {incr j} {
            set y [expr {$row_first + $j * $row}]
            diodes_cut d2 pad via1 [expr {$x - 0.13}] [expr {$y + 0.525}] [expr {$x + 0.13}] [expr {$y + $row - 0.625}]
        }
    }
    tally_squares d2 {met1 met2} [expr {$ny * $row / 0.44 / 3.0 / $nx}]

    # tap fingers
    for {set k 0} {$k <= $nx} {incr k} {
        set x [expr {$tap_first + $k * $pitch}]
        diodes_cut d2 far mcon [expr {$x - 0.085}] [expr {$stripe_bottom + 0.2}] [expr {$x + 0.085}] [expr {$row_last - 0.3}]
        diodes_rect metal1 [expr {$x - 0.165}] [expr {$stripe_bottom + 0.14}] [expr {$x + 0.165}] $row_last
        diodes_rect metal2 [expr {$x - 0.165}] [expr {$stripe_bottom + 0.28}] [expr {$x + 0.165}] $row_last
        diodes_rect metal3 [expr {$x - 0.165}] [expr {$stripe_bottom + 0.28}] [expr {$x + 0.165}] $row_last
        # beside the finger's met2, not in the path's series, so not tallied
        diodes_rect via2 [expr {$x - 0.14}] [expr {$stripe_bottom + 0.33}] [expr {$x + 0.14}] [expr {$row_last - 0.05}]
        tally_run d2 tap_finger [format %.4f $share] 0.33 {metal1 metal2 metal3}
        diodes_cut d2 far via1 [expr {$x - 0.13}] [expr {$stripe_bottom + 0.38}] [expr {$x + 0.13}] [expr {$stripe_top - 0.1}]
    }
    tally_squares d2 {met1 met2} [expr {$ny * $row / 0.33 / 3.0 / $nx}]

    # tap bus below the guard ring; the anode leaves it on met2
    set tap_bus [expr {$row_last + 0.38}]
    foreach layer {metal1 metal2} {
        diodes_rect $layer [expr {$x0 + 0.52}] [expr {$stripe_top + 0.14}] [expr {$x1 - 0.52}] $tap_bus
    }
    diodes_cut d2 far mcon [expr {$tap_first - 0.085}] [expr {$row_last - 0.085}] \
        [expr {$tap_first + $nx * $pitch + 0.085}] [expr {$row_last + 0.085}]
    diodes_cut d2 far via1 [expr {$x0 + 0.62}] [expr {$stripe_top + 0.24}] [expr {$x1 - 0.62}] [expr {$tap_bus - 0.1}]

    # guard ring
    set y1 [expr {$y0 + $row * $ny + 1.8}]
    diodes_ring_metal [expr {$x0 + 0.21}] [expr {$y0 + 0.21}] [expr {$x1 - 0.21}] [expr {$y1 - 0.21}]
    return [list $x1 $y1 $tap_bus]
}

proc draw_diodes {} {
    cellname create core_diodes
    load core_diodes

    # d1, n1 north into d2
    # 1.334 A on 160 um of long edges is 8.3 mA/um. Zones of 2 x 5 cuts give
    # 160 via1 to via3 and the plate 14 x 10 via4. A tap finger takes 167 mA
    # on 0.82 um of met1 and met2, with met3 at its root, and a stripe's met1
    # 25 mA beyond its zones (4.1 um2/A).
    set d1_x 1.755
    set d1_y 6.7
    frame $d1_x $d1_y 0
    set d1 [junction d1 pd2nw 8 10.0 0.82 1.21 3.9 1.5 0]
    lassign [dict get $d1 x] x1 x2
    lassign [dict get $d1 bus] bus0 bus1
    set top [expr {[lindex [dict get $d1 zone] 1] + 0.1}]
    set bottom [pad_plate d1 $x1 $x2 $top 140]
    jlabel pad_string metal5 [expr {$x1 + 1.0}] [expr {$bottom + 1.0}] [expr {$x1 + 3.0}] [expr {$bottom + 3.0}]

    # The n-well of d1 is n1 and reaches under the whole plate, so that the
    # plate faces n1, which the pad sees in series with d2, not vss.
    set well [list [expr {$x1 - 0.6}] [expr {$bottom - 0.6}] [expr {$x2 + 0.6}] [expr {$bus1 + 0.2}]]
    jrect nwell {*}$well
    lassign $well a b c d
    jring psd psc [expr {$a - 0.545}] [expr {$b - 0.545}] [expr {$c + 0.545}] [expr {$d + 0.545}]
    set d1_top [expr {$d1_y + $d + 0.75}]

    # d2 above, fed by n1 over both guard rings on a 30 um band of met2
    # (10.9 um2 against the 4.7 that 1.334 A needs)
    set d2_x 2.355
    set d2_y [expr {$d1_top + 0.3}]
    diodes_place xd2 sky130_fd_pr__diode_pd2nw_05v5 {w 0.5 l 10 nx 20 ny 2 doverlap 1} $d2_x $d2_y
    tally junction d2 40 10.0 0.5
    lassign [string_comb $d2_x $d2_y 20 2] d2_right d2_top tap_bus
    frame 0 0 0
    set band0 [expr {$d1_y + $bus0}]
    jrun d1 n1_band 1.0 metal2 [expr {$d1_x + $x1}] $band0 [expr {$d1_x + $x2}] [expr {$d2_y + 1.38}]
    tally_squares d1 met2 [expr {($d2_y + 1.38 - $band0) / ($x2 - $x1)}]
    jlabel n1 metal2 [expr {$d1_x + $x1}] $band0 [expr {$d1_x + $x1 + 0.5}] [expr {$band0 + 1.0}]

    # anode over the guard ring on met2, then met2 and met3 to the north edge
    set plate0 [expr {$tap_bus + 0.055 - 0.5}]
    set anode_x1 [expr {$d2_x + 0.575}]
    set anode_x2 [expr {$d2_x + 28.8 - 0.465}]
    jrun d2 anode_plate 1.0 metal2 $anode_x1 $plate0 $anode_x2 [expr {$d2_top + 0.3}]
    jrun d2 anode_plate 1.0 {metal2 metal3} $anode_x1 [expr {$d2_top + 0.3}] $anode_x2 52.345
    jcut d2 far via2 [expr {$anode_x1 + 0.1}] [expr {$d2_top + 0.4}] [expr {$anode_x2 - 0.1}] 52.245
    tally_squares d2 met2 [expr {(52.345 - $plate0) / ($anode_x2 - $anode_x1)}]
    jlabel anode metal3 $anode_x1 51.845 $anode_x2 52.345

    # d_dn, vss east to the core's vss bus
    # 1.334 A on 137.6 um of long edges is 9.7 mA/um. Zones of 2 x 5 cuts
    # give 160 via1 to via3, plate and riser 14 x 10 via4 each. A tap finger
    # takes 167 mA on 0.82 um of met1 and met2, with met3 at its root, and a
    # stripe's met1 24 mA beyond its zones (4.4 um2/A).
    set dn_x 43.255
    set dn_y 2.555
    frame $dn_x $dn_y 1
    set dn [junction d_dn pw2nd 8 8.6 0.82 1.21 3.9 3.0]
    lassign [dict get $dn x] x1 x2
    lassign [dict get $dn bus] bus0 bus1
    lassign [supply_path d_dn $dn pad_dn vss] bottom riser
    set ::vss_riser [list [expr {$dn_x + $bus0}] [expr {$dn_y + $x1}] [expr {$dn_x + $riser}] [expr {$dn_y + $x2}]]

    # n-well ring on vdd, 1.5 um out from the pad plate
    set ring [list [expr {$x1 - 1.5}] [expr {$bottom - 1.5}] [expr {$x2 + 1.5}] [expr {$bus1 + 0.9}]]
    jring nsd nsc {*}$ring nwell
    set ring_north [expr {$dn_y + [lindex $ring 2]}]
    set strap [list [expr {$dn_x + $bus0 + 0.3}] [expr {$dn_x + $bus1 - 0.3}]]

    # d_up, vdd east, its plate 1.5 um clear of the ring of d_dn
    # 1.334 A on 140 um of long edges is 9.5 mA/um. Cuts and fingers as in
    # d_dn; a stripe's met1 carries 25 mA beyond its zones (4.2 um2/A).
    set up_x 42.755
    set up_y [expr {$ring_north + 0.55 + 1.525}]
    frame $up_x $up_y 1
    set up [junction d_up pd2nw 8 8.75 0.82 1.21 3.9 3.0]
    lassign [dict get $up x] x1 x2
    lassign [dict get $up bus] bus0 bus1
    lassign [supply_path d_up $up pad_up vdd] bottom riser
    set ::vdd_riser [list [expr {$up_x + $bus0}] [expr {$up_y + $x1}] [expr {$up_x + $riser}] [expr {$up_y + $x2}]]

    # The well of d_up reaches down into the ring of d_dn and merges with it,
    # so its p+ ring leaves out that side and stops 0.34 um short of it.
    set well [list [expr {$x1 - 0.6}] [expr {$bottom - 0.6}] [expr {$x2 + 0.6}] [expr {$bus1 + 0.2}]]
    lassign $well a b c d
    jrect nwell $a $b $c $d
    jrect nwell [expr {$ring_north - $up_y - 0.3}] $b $a $d
    set a [expr {$a + 0.1}]
    set b [expr {$b - 0.545}]
    set c [expr {$c + 0.545}]
    set d [expr {$d + 0.545}]
    jline psd psc $a $b $c $b
    jline psd psc $a $d $c $d
    jline psd psc $c $b $c $d

    # ring of d_dn to the bus of d_up
    frame 0 0 0
    lassign $strap sx1 sx2
    jrect via1 [expr {$sx1 + 0.1}] [expr {$ring_north - 0.13}] [expr {$sx2 - 0.1}] [expr {$ring_north + 0.13}]
    jrect metal2 $sx1 [expr {$ring_north - 0.17}] $sx2 [expr {$up_y + 0.5}]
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

    # getcell puts a cell's lower-left corner on the box, so the diodes go
    # where their own coordinates are and the top cell can use them
    select top cell
    set diodes_corner [lmap value [lrange [box values] 0 1] {expr {$value * 0.005}}]
    draw_bleed
    cellname create druvane_core
    load druvane_core

    # a long, low core along the scr: anode, pt and nt leave on the north
    # edge, which faces it, and the pad nets rise to met5 over their diodes
    set top 52.345
    set trigger_y [expr {$top - 19.02}]
    core_place core_diodes xdiodes {*}$diodes_corner
    core_place core_trigger xtrigger 74 $trigger_y upsidedown
    core_place core_control xcontrol 214 0 sideways
    core_place core_bleed xbleed 294 0
    set right 685.28

    # Supply buses on met5. vss runs on from the riser of d_dn; vdd turns up
    # east of it, 2.2 um clear, to the riser of d_up.
    lassign $::vss_riser x1 y1 x2 y2
    rect metal5 [expr {$x2 - 1.0}] 2.0 $right 10.0
    lassign $::vdd_riser x1 y1 x2 y2
    set turn [expr {[lindex $::vss_riser 2] + 2.2}]
    rect metal5 [expr {$x2 - 1.0}] [expr {[lindex $::vss_riser 3] + 3.0}] [expr {$turn + 10.0}] $y2
    rect metal5 $turn 13.0 [expr {$turn + 10.0}] $y2
    rect metal5 $turn 13.0 $right 23.0

    # vdd: the source's rail, the control block, the bleed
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

    # vss: the trigger's rail, the control block, the bleed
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
    foreach name {pad_string pad_up pad_dn n1 anode} {
        core_label $name {*}[dict get $::ports $name]
    }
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
    tally_write build/gds/druvane_core.paths
} message]} {
    puts stderr "druvane_core.tcl: $message"
    exit 1
}
quit -noprompt
