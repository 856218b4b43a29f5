# ldo_core placement and wiring helpers

# pitches and placement state
set stub_pitch 0.7
set track_pitch 0.6
set terminals {}
set tracks {}
set device_count 0
set right_edge 0
set lift 0

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# paint a via stack centred on a point, each metal 0.05 um past the cut area
proc stack {x y vias {cut 0.15}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach via $vias {
        foreach metal [dict get $metals $via] {
            rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    foreach via $vias {
        rect $via [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

proc hline {layer x1 x2 y {half 0.2}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.2}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# start a row of devices at a height
proc row {name y} {
    global cursor row_name row_y row_top last_well row_box
    set row_name $name
    set row_y $y
    set row_top $y
    set cursor 1.0
    set last_well {}
    set row_box {}
}

# grow the outline of the row's cells by the cell in the box
proc outline {} {
    global row_box
    lassign [box values] x1 y1 x2 y2
    if {$row_box eq {}} {
        set row_box [list $x1 $y1 $x2 $y2]
        return
    }
    lassign $row_box a1 b1 a2 b2
    set row_box [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
}

# space to the previous device, wider between wells of different nets
proc spacing {well} {
    global cursor last_well
    if {$last_well eq {}} {
        set space 0
    } elseif {$well eq $last_well} {
        set space [expr {[string match pmos* $well] ? 1.5 : 1.0}]
    } else {
        set space 2.5
    }
    set cursor [expr {$cursor + $space}]
    set last_well $well
}

proc terminal {net x y} {
    global terminals row_name
    lappend terminals [list $row_name $net $x $y]
}

# Place one kit device with its strips, gates and ring tied to nets.
# strips: nf+1 nets, left to right (drain first); gates: one net, or one a finger.
proc device {kind w l nf strips gates body} {
    global cursor row_y row_top stub_pitch device_count right_edge lift last_x last_lift last_height

    spacing $kind$body
    set pitch [expr {$l + 0.38}]
    if {[llength $gates] == 1} {
        set gates [lrepeat $nf $gates]
    }

    # generate the kit cell, with no source vias where every source strip is internal
    set y0 [expr {$row_y + $lift}]
    set last_x $cursor
    set last_lift $lift
    box values [snap $cursor] [snap $y0] [snap $cursor] [snap $y0]
    set viasrc 100
    set internal 1
    foreach {drain source} $strips {
        if {$source ne {} && [string index $source 0] ne "_"} {set internal 0}
    }
    if {$internal} {set viasrc 0}
    incr device_count
    magic::gencell sg13g2::sg13_hv_$kind d$device_count w $w l $l nf $nf guard 1 topc 1 botc 1 \
        conn_gates 0 doports 0 viasrc $viasrc
    outline
    lassign [box values] x1 y1 x2 y2
    set last_height [expr {$y2 - $y1}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set top [expr {$cy + $w / 2.0}]
    set bottom [expr {$cy - $w / 2.0}]

    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }

    # collect the nets in order of first use
    set sdnets {}
    foreach net $strips {
        if {$net ni $sdnets} {lappend sdnets $net}
    }
    set gatenets {}
    foreach net $gates {
        if {$net ni $gatenets} {lappend gatenets $net}
    }

    # source and drain straps on metal3 inside the diffusion, each net's stub on its first strip
    # (a net named _X joins two fingers on their shared strip and is not routed)
    set k 0
    foreach net $sdnets {
        if {[string index $net 0] eq "_"} continue
        if {$w < 2.5} {
            set y $cy
        } else {
            set y [expr {$top - 0.35 - $k * 0.75}]
        }
        set first {}
        set last {}
        set tall [expr {min(0.2, $w / 2.0 - 0.075)}]
        foreach x $xs netx $strips {
            if {$netx ne $net} continue
            rect via2 [expr {$x - 0.1}] [expr {$y - $tall}] [expr {$x + 0.1}] [expr {$y + $tall}]
            if {$first eq {}} {set first $x}
            set last $x
        }
        if {$w < 2.5 && $first != $last} {
            error "device of w $w has net $net on two strips"
        }
        hline metal3 $first $last $y 0.25
        stack $first $y {via3} [expr {min(0.15, $tall - 0.05)}]
        terminal $net $first $y
        incr k
    }

    # narrow strips get metal2 outward for its minimum area
    if {$w < 1} {
        set x0 [lindex $xs 0]
        set xn [lindex $xs end]
        set half [expr {$w / 2.0 - 0.075}]
        rect metal2 [expr {$x0 - 0.7}] [expr {$cy - $half}] [expr {$x0 - 0.1}] [expr {$cy + $half}]
        rect metal2 [expr {$xn + 0.1}] [expr {$cy - $half}] [expr {$xn + 0.7}] [expr {$cy + $half}]
    }

    # gates rise on metal2 above the ring to one metal3 line a net
    set right [expr {[lindex $xs end] + $stub_pitch}]
    set j 0
    foreach net $gatenets {
        set y [expr {$top + 1.1 + $j * 0.8}]
        set xmin 1e9
        for {set f 0} {$f < $nf} {incr f} {
            if {[lindex $gates $f] ne $net} continue
            set x [expr {([lindex $xs $f] + [lindex $xs [expr {$f + 1}]]) / 2.0}]
            rect metal2 [expr {$x - 0.1}] [expr {$top + 0.33}] [expr {$x + 0.1}] $y
            rect metal2 [expr {$x - 0.1}] [expr {$bottom - 0.9}] [expr {$x + 0.1}] [expr {$bottom - 0.33}]
            stack $x $y {via2}
            set xmin [expr {min($xmin, $x)}]
        }
        set stub [expr {$right + $j * $stub_pitch}]
        hline metal3 $xmin $stub $y
        stack $stub $y {via3}
        terminal $net $stub $y
        set row_top [expr {max($row_top, $y + 0.2)}]
        incr j
    }

    # ring tap on metal1 to the left of the ring
    set x0 [lindex $xs 0]
    set stub [expr {$x0 - 1.5}]
    rect metal1 [expr {$x0 - 1.75}] [expr {$cy - 0.15}] [expr {$x0 - 0.59}] [expr {$cy + 0.15}]
    stack $stub $cy {via1 via2 via3}
    terminal $body $stub $cy

    set row_top [expr {max($row_top, $y2)}]
    set cursor [expr {max($x2, $right + $j * $stub_pitch)}]
    set right_edge [expr {max($right_edge, $cursor)}]
    return [list $cx $cy]
}

# Place a device at a given x and height within the row, as on top of a thinner one.
# The caller keeps its stubs clear of the ones below. Returns the device's right end.
proc place_at {x height args} {
    global cursor lift last_well
    set end $cursor
    set well $last_well
    set cursor $x
    set last_well {}
    set lift $height
    device {*}$args
    set lift 0
    set last_well $well
    set right $cursor
    set cursor [expr {max($end, $cursor)}]
    return $right
}

# Place an rppd of n straight segments in series, both ends at the bottom.
# Magic writes no EXTBlock for these, so layout/extblock.py adds it to the GDS.
proc resistor {w l n net_a net_b} {
    global cursor row_y row_top device_count right_edge
    spacing rppd
    set pitch [expr {$w + 0.6}]
    set half [expr {$w / 2.0 - 0.07}]
    set x0 [expr {$cursor + 1.0}]
    for {set i 0} {$i < $n} {incr i} {
        incr device_count
        set x [expr {$x0 + $i * $pitch}]
        box values [snap $x] [snap [expr {$row_y + 1.0}]] [snap $x] [snap [expr {$row_y + 1.0}]]
        magic::gencell sg13g2::rppd d$device_count w $w l $l nx 1 bar 0 guard 0 doports 0
        outline
        lassign [box values] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set top [expr {$cy + $l / 2.0 + 0.24}]
        set bottom [expr {$cy - $l / 2.0 - 0.24}]
        if {$i > 0} {
            set y [expr {$i % 2 ? $top : $bottom}]
            rect metal2 [expr {$previous + $half}] [expr {$y - 0.14}] [expr {$cx - $half}] [expr {$y + 0.14}]
        }
        if {$i == 0 || $i == $n - 1} {
            set net [expr {$i == 0 ? $net_a : $net_b}]
            rect via2 [expr {$cx - 0.1}] [expr {$bottom - 0.13}] [expr {$cx + 0.1}] [expr {$bottom + 0.13}]
            rect metal3 [expr {$cx - 0.2}] [expr {$bottom - 0.2}] [expr {$cx + 0.2}] [expr {$bottom + 0.2}]
            stack $cx $bottom {via3}
            terminal $net $cx $bottom
        }
        set previous $cx
        set row_top [expr {max($row_top, $y2)}]
    }
    if {$n % 2} {
        error "resistor of $n segments ends at the top"
    }
    set cursor [expr {$x0 + $n * $pitch}]
    set right_edge [expr {max($right_edge, $cursor)}]
}

# Place a straight rhigh under the trunks with its upper end below a height, and take both ends
# on Metal2 up into a row's channel to their nets' tracks. The trunks hold Metal3 and above only.
# The ends turn left on Metal2 to vias left of the trunks, since a via landing under the trunks
# can come within Metal3 spacing of a trunk's via3 on the next track. Call it after route.
# Magic writes no EXTBlock and no nSD for rhigh, so layout/extblock.py adds both to the GDS.
proc trunk_resistor {x top w l row net_upper net_lower trunk_x} {
    global device_count tracks terminals
    set upper_track [dict get $tracks $row $net_upper]
    set lower_track [dict get $tracks $row $net_lower]
    if {$lower_track < $upper_track} {
        error "trunk resistor: track of $net_lower below that of $net_upper"
    }

    incr device_count
    set y0 [expr {$top - $l - 1.0}]
    box values [snap $x] [snap $y0] [snap $x] [snap $y0]
    magic::gencell sg13g2::rhigh d$device_count w $w l $l nx 1 bar 0 guard 0 doports 0
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set upper [expr {$cy + $l / 2.0 + 0.24}]
    set lower [expr {$cy - $l / 2.0 - 0.24}]

    # the lower end rises 0.8 um right of the body, clear of the upper contact head
    set rise [expr {$cx + 0.8}]
    hline metal2 $cx $rise $lower 0.15
    foreach net [list $net_upper $net_lower] xr [list $cx $rise] yr [list $upper $lower] \
            xv [list [expr {$trunk_x - 0.7}] [expr {$trunk_x - 1.4}]] {
        set yt [dict get $tracks $row $net]
        vline metal2 $xr $yr $yt 0.15
        hline metal2 $xr $xv $yt 0.15
        stack $xv $yt {via2}

        # draw the net's track out from its first terminal in the row
        set xmin $xv
        foreach term $terminals {
            lassign $term row_t net_t xt
            if {$row_t eq $row && $net_t eq $net} {set xmin [expr {min($xmin, $xt)}]}
        }
        hline metal3 $xmin $xv $yt 0.15
    }
}

# Ring the cells of the row so far with a p+ tap on net, clear of them by space.
# The ring is diffusion and Metal1 only, so the tracks and stubs above it pass over.
proc guard {net space} {
    global row_box
    lassign $row_box x1 y1 x2 y2
    set x1 [expr {$x1 - $space}]
    set y1 [expr {$y1 - $space}]
    set x2 [expr {$x2 + $space}]
    set y2 [expr {$y2 + $space}]
    tech unlock *
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    sg13g2::guard_ring_draw psc psd
    tech revert

    # tap it on the left side, where no device wiring runs
    set y [expr {($y1 + $y2) / 2.0}]
    stack $x1 $y {via1 via2 via3}
    terminal $net $x1 $y
    return [list $x1 $y1 $x2 $y2]
}

# close a row: one track a net in the channel above it, returns the next row's height.
# The next row's devices start under the last tracks, since their lowest 1 um holds no metal3.
proc endrow {} {
    global terminals row_name row_y row_top track_pitch tracks cursor
    set base [expr {$row_top + 0.5}]
    set t 0
    foreach term $terminals {
        lassign $term row net x y
        if {$row ne $row_name || [dict exists $tracks $row $net]} continue
        dict set tracks $row $net [expr {$base + $t * $track_pitch}]
        incr t
    }
    set next [expr {$base + ($t - 1) * $track_pitch + 0.5}]
    puts [format "ldo_core: row %s, %.1f um long, %.1f um high, %d tracks" $row_name $cursor [expr {$next - $row_y}] $t]
    return $next
}

# Route every net: metal4 stubs up to its metal3 track, tracks right to the metal4 trunks,
# trunks up to the top. Nets of one row that are no port end on their track. Metal5 and
# above are left to Cc.
proc route {trunk_x ports top {extra {}}} {
    global terminals tracks
    set rows_of {}
    foreach term $terminals {
        lassign $term row net x y
        if {![dict exists $rows_of $net] || $row ni [dict get $rows_of $net]} {
            dict lappend rows_of $net $row
        }
    }
    set trunk_of {}
    set j 0
    dict for {net rows} $rows_of {
        if {[llength $rows] > 1 || $net in $ports} {
            dict set trunk_of $net [expr {$trunk_x + $j * 0.7}]
            incr j
        }
    }

    # trunks asked for by name go to the right of the others
    foreach net $extra {
        if {[dict exists $trunk_of $net]} continue
        dict set trunk_of $net [expr {$trunk_x + $j * 0.7}]
        incr j
    }
    set xmins {}
    set xmaxs {}
    foreach term $terminals {
        lassign $term row net x y
        set yt [dict get $tracks $row $net]
        vline metal4 $x $y $yt 0.15
        stack $x $yt {via3}
        if {![dict exists $xmins $row,$net] || $x < [dict get $xmins $row,$net]} {
            dict set xmins $row,$net $x
        }
        if {![dict exists $xmaxs $row,$net] || $x > [dict get $xmaxs $row,$net]} {
            dict set xmaxs $row,$net $x
        }
    }
    set spans {}
    dict for {row nets} $tracks {
        dict for {net yt} $nets {
            set xmin [dict get $xmins $row,$net]
            if {[dict exists $trunk_of $net]} {
                set xt [dict get $trunk_of $net]
                hline metal3 $xmin $xt $yt 0.15
                stack $xt $yt {via3}
                dict lappend spans $net $yt
            } else {
                hline metal3 $xmin [dict get $xmaxs $row,$net] $yt 0.15
            }
        }
    }
    dict for {net ys} $spans {
        vline metal4 [dict get $trunk_of $net] [tcl::mathfunc::min {*}$ys] $top 0.15
    }
    return $trunk_of
}

# Place a square cap_cmim with its upper right corner at a point and tie its plates to two
# trunks: the bottom plate on Metal5 near its lower edge, the top plate on TopMetal1 across
# its middle. Returns the lower edge.
proc mim {name w top_net bottom_net x2 y2 trunks} {
    set size [expr {$w + 1.2}]
    box values [snap [expr {$x2 - $size}]] [snap [expr {$y2 - $size}]] [snap [expr {$x2 - $size}]] [snap [expr {$y2 - $size}]]
    magic::gencell sg13g2::cap_cmim $name w $w l $w wmax 75 lmax 75
    lassign [box values] x1 y1 x2 y2

    # bottom plate to its trunk on Metal5
    set bottom_x [dict get $trunks $bottom_net]
    set y [expr {$y1 + 0.5}]
    rect metal5 [expr {$x2 - 0.5}] [expr {$y - 0.4}] [expr {$bottom_x + 0.6}] [expr {$y + 0.4}]
    rect metal4 [expr {$bottom_x - 0.2}] [expr {$y - 0.2}] [expr {$bottom_x + 0.2}] [expr {$y + 0.2}]
    rect via4 [expr {$bottom_x - 0.15}] [expr {$y - 0.15}] [expr {$bottom_x + 0.15}] [expr {$y + 0.15}]

    # top plate to its trunk on TopMetal1
    set top_x [dict get $trunks $top_net]
    set y [expr {$y1 + $size / 2.0 + 0.3}]
    rect metal6 [expr {$x2 - 3.0}] [expr {$y - 1.0}] [expr {$top_x + 1.0}] [expr {$y + 1.0}]
    rect metal4 [expr {$top_x - 0.2}] [expr {$y - 0.2}] [expr {$top_x + 0.2}] [expr {$y + 0.2}]
    rect metal5 [expr {$top_x - 0.6}] [expr {$y - 0.6}] [expr {$top_x + 0.6}] [expr {$y + 0.6}]
    rect via4 [expr {$top_x - 0.15}] [expr {$y - 0.15}] [expr {$top_x + 0.15}] [expr {$y + 0.15}]
    rect via5 [expr {$top_x - 0.4}] [expr {$y - 0.4}] [expr {$top_x + 0.4}] [expr {$y + 0.4}]
    return $y1
}
