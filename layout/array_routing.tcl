# Edge switches and local tracks for the capacitor arrays (int2_bank, adder)

# Net names of the other side
proc other_side {net} {
    if {[info exists ::mirror_of($net)]} { return $::mirror_of($net) }
    return $net
}

proc mirror_pairs {pairs} {
    foreach {p n} $pairs { set ::mirror_of($p) $n; set ::mirror_of($n) $p }
}

# Tracks: each key holds one net at one height, drawn from its leftmost to its rightmost junction
proc junction {key net layer y x} {
    if {[info exists ::track_net($key)] && $::track_net($key) ne $net} {
        error "track $key holds $::track_net($key), not $net"
    }
    set ::track_net($key) $net
    set ::track_layer($key) $layer
    set ::track_y($key) $y
    lappend ::track_x($key) $x
}

proc draw_tracks {} {
    foreach key [array names ::track_net] {
        set xs [lsort -real $::track_x($key)]
        set half [expr {$::track_layer($key) eq "metal2" ? 0.15 : 0.2}]
        set low [expr {[lindex $xs 0] - 0.2}]
        set high [expr {max([lindex $xs end] + 0.2, $low + 0.7)}]
        rect $::track_layer($key) $low [expr {$::track_y($key) - $half}] $high [expr {$::track_y($key) + $half}]
    }
}

# A vertical metal2 drop from a device pad to a metal3 track
proc drop_to {key net x y ty} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    m2_to_m3 $x $ty
    junction $key $net metal3 $ty $x
}

# A switch: placed by its gate side (bottom for NMOS, top for PMOS) and centred on x. The left and
# right contacts take the nets given, the contacts drop to the channel named for each, and the gate
# to the phase channel.
proc place_switch {name type w l x edge left right gate} {
    set probe [expr {$type eq "nfet_01v8_lvt" ? 0.73 : 1.29}]
    set height [expr {$type eq "nfet_01v8_lvt" ? $w + 0.88 : $w + 1.0}]
    set y [expr {$type eq "nfet_01v8_lvt" ? $edge : $edge - $height}]
    lassign [place $name sky130_fd_pr__$type [expr {$x - $probe / 2.0}] $y w $w l $l nf 1 m 1 guard 0 \
                 topc 1 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 0] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {abs($xc - $x) > 0.01} { error "$name is centred at $xc, not $x" }
    set half [expr {($l + 0.29) / 2.0}]
    if {$w < 1.0} {
        # Too short for two vias side by side: each contact leaves on a metal1 tab outward.
        foreach side {left right} sign {-1 1} net [list $left $right] {
            set xd [expr {$xc + $sign * $half}]
            set xs [expr {$xd + $sign * 0.2}]
            square mcon $xd $yc 0.085
            rect metal1 [expr {$xd - $sign * 0.115}] [expr {$yc - 0.16}] [expr {$xs + $sign * 0.16}] [expr {$yc + 0.16}]
            m1_to_m2 $xs $yc
            set ::contact($name,$side) [list $net $xs $yc]
        }
        set ::tabbed($name) 1
    } else {
        set offset [expr {min(0.25, $w / 4.0)}]
        set ::contact($name,left) [list $left [expr {$xc - $half}] [expr {$yc - $offset}]]
        set ::contact($name,right) [list $right [expr {$xc + $half}] [expr {$yc + $offset}]]
        li_to_m2 [expr {$xc - $half}] [expr {$yc - $offset}]
        li_to_m2 [expr {$xc + $half}] [expr {$yc + $offset}]
    }
    set yg [expr {$type eq "nfet_01v8_lvt" ? $y1 + 0.165 : $y2 - 0.165}]
    square mcon $xc $yg 0.085
    m1_to_m2 $xc $yg
    set ::contact($name,gate) [list $gate $xc $yg]
}

# Descent lines beside the array, outermost first, side n's the mirror of side p's, and the
# dummies' vssa outside them
proc place_descents {nets} {
    set index 0
    foreach net $nets {
        set ::descent($net) [expr {-6.5 + 1.5 * $index}]
        set ::descent([other_side $net]) [expr {$::array_width + 6.5 - 1.5 * $index}]
        incr index
    }
    set ::vssa_descent -8.0
}

# One MIM unit of a side in the array's row k and column index, written to the unit list with its
# centre; returns its lower-left corner
proc place_unit {placement name k index side} {
    set x1 [unit_x $index]
    set y1 [unit_y $k]
    place c${k}_$index sky130_fd_pr__cap_mim_m3_1 $x1 $y1 w $side l $side m 1
    puts $placement "$name [expr {$x1 + $::unit_width / 2.0}] [expr {$y1 + $::unit_height / 2.0}]"
    return [list $x1 $y1]
}

# The NMOS phase buses from 1 um up at a 1 um pitch, and the NMOS row above them in its ring, for
# devices of the given height
proc nmos_row {height} {
    set y 1.0
    foreach net $::phase_nmos { set ::bus($net) $y; set y [expr {$y + 1.0}] }
    set ::nmos_bottom $y
    set ::nmos_edge [expr {$::nmos_bottom + 0.41 + $::margin}]
    set ::nmos_top [expr {$::nmos_edge + $height + $::margin + 0.41}]
}

# Labels on metal3 at the left end of each net's track between the rows, or of its phase bus
proc label_nets {ports inner} {
    foreach net [concat $ports $inner] {
        set key [expr {[info exists ::track_net(a_$net)] ? "a_$net" : "phase_$net"}]
        set x [expr {[lindex [lsort -real $::track_x($key)] 0] + 0.1}]
        box values [um $x] [um $::track_y($key)] [um $x] [um $::track_y($key)]
        label $net c metal3
        if {$net in $ports} { port make }
    }
}
