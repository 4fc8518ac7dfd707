# First integrator's capacitor bank with its switches, drawn with the kit's Magic device generators (make layout)

# Each plate net runs on a strap in the gap beside the row that holds its units, and the switches of
# side p stand in a column at the array's left edge. Side n is drawn by the same code turned through
# 180 degrees about the array's centre, so every switch, bus and strap of side n has the same
# neighbours as its side p partner. The tabs from the units to the straps follow the array table.

set cell int1_bank
set out build/layout
file mkdir $out

drc off
load $cell -force
snap internal
box values 0 0 0 0

source layout/array_common.tcl

array set device {}

# ---------------------------------------------------------------------------------------------
# Switches of side p with their side n partners: name, partner, type, width, length, drain, gate,
# source. The NMOS stack from the top of the column down, the PMOS above them from the bottom up.

set nmos {
    m2  m20 nfet_01v8_lvt 4 0.15 topp    p12    vgp
    m5  m23 nfet_01v8_lvt 4 0.15 holdp_l p12    vgp
    m1  m19 nfet_01v8_lvt 2 0.15 topp    p34e   vcmi
    m8  m26 nfet_01v8_lvt 1 0.15 holdp_l rst1   vcmi
    m6  m24 nfet_01v8_lvt 4 0.15 holdp_r p12    vop
    m9  m27 nfet_01v8_lvt 1 0.15 holdp_r rst1   vcm
    m3  m21 nfet_01v8_lvt 2 0.15 csp     p12    vcm
    m13 m31 nfet_01v8_lvt 1.5 0.15 dac1p   p34    vcm
    m12 m30 nfet_01v8     1 0.15 dac1p   d1n    vssa
    m17 m35 nfet_01v8_lvt 1.5 0.15 dac2p   p34    vcm
    m16 m34 nfet_01v8     1 0.15 dac2p   d2n    vssa
}
set pmos {
    m7  m25 pfet_01v8_lvt 8 0.35 holdp_r p12_b  vop
    m10 m28 pfet_01v8_lvt 2 0.35 holdp_r rst1_b vcm
    m4  m22 pfet_01v8_lvt 4 0.35 csp     p12_b  vcm
    m11 m29 pfet_01v8     2 0.15 dac1p   d1p_b  vdda
    m15 m33 pfet_01v8     2 0.15 dac2p   d2p_b  vdda
}

# ---------------------------------------------------------------------------------------------
# Array: one row a line from the bottom, dummies (d) in a ring. Each side's Ch1 units and its CD
# pair are centred on the array's centre, which is a dummy, and the three Cs1 units of a side mirror
# the other side's about it, so Cs1 as a whole is centred too.

set array {
    {d d    d    d    d    d    d    d    d    d    d}
    {d ch1n ch1p ch1n ch1p cd2n ch1n ch1p ch1n ch1p d}
    {d cs1p cs1n cs1p cd1p d    cd2p cs1n cs1p cs1n d}
    {d ch1p ch1n ch1p ch1n cd1n ch1p ch1n ch1p ch1n d}
    {d d    d    d    d    d    d    d    d    d    d}
}
# Unit nets: top plate, bottom plate
array set plates {
    d    {vssa vssa}
    cs1p {topp csp}
    cs1n {topn csn}
    ch1p {holdp_l holdp_r}
    ch1n {holdn_l holdn_r}
    cd1p {topp dac1p}
    cd2p {topp dac2p}
    cd1n {topn dac1n}
    cd2n {topn dac2n}
}

set partner_nets {
    topp topn holdp_l holdn_l holdp_r holdn_r csp csn dac1p dac1n dac2p dac2n vgp vgn vop von
    d1n d1p d1p_b d1n_b d2n d2p d2p_b d2n_b
}
array set partner {}
foreach {p_net n_net} $partner_nets {
    set partner($p_net) $n_net
    set partner($n_net) $p_net
}

# ---------------------------------------------------------------------------------------------
# Geometry. The unit is the kit's 12.72 um MIM square: its metal3 bottom plate fills the cell, the
# metal4 top plate sits 0.395 um inside it, and the bottom plate comes up to a metal4 strip on the
# right. The outer gaps hold a row's hold straps, the inner gaps the bundles and the bands.
# The columns stand 3.5 um apart, not the generator's 1.5 um. At 1.5 um neighbouring units couple
# 0.56 fF bottom plate to bottom plate and strip to top plate, and the CD units of the two sides
# have different neighbours, so that alone broke the 0.5 fF p/n coupling row.

set unit 12.72
set unit_width 14.58
set unit_height 13.12
set column_gap 3.5
set unit_pitch [expr {$unit_width + $column_gap}]
set outer_gap 11.0
set inner_gap 14.0
set gap_shield 8.5
set rows [llength $array]
set columns [llength [lindex $array 0]]

set y 0.0
for {set k 0} {$k < $rows} {incr k} {
    set row_bottom($k) $y
    set row_top($k) [expr {$y + $unit_height}]
    set y [expr {$row_top($k) + ($k == 0 || $k == $rows - 2 ? $outer_gap : $inner_gap)}]
}
set width [expr {$columns * $unit_pitch - $column_gap}]
set height $row_top([expr {$rows - 1}])

proc column_x {column} { return [expr {$column * $::unit_pitch}] }

# Side n is side p turned about the centre. Every drawing call below goes through these.
set turned 0
proc tx {x} { return [expr {$::turned ? $::width - $x : $x}] }
proc ty {y} { return [expr {$::turned ? $::height - $y : $y}] }
proc side_net {net} {
    if {$::turned && [info exists ::partner($net)]} { return $::partner($net) }
    return $net
}
proc trect {layer x1 y1 x2 y2} { rect $layer [tx $x1] [ty $y1] [tx $x2] [ty $y2] }
proc tvia {kind x y} { $kind [tx $x] [ty $y] }

# A device turned through 180 degrees is the same device, so it is placed unturned with its centre
# on the turned centre. Magic refuses a cell on an exact copy of itself, so the turned one is first
# placed well away to learn its size.
proc tplace {name type x y args} {
    if {!$::turned} { return [place $name $type $x $y {*}$args] }
    lassign [place $name $type [expr {$x + 1000.0}] $y {*}$args] x1 y1 x2 y2
    select cell $name
    delete
    select clear
    set x1 [expr {$x1 - 1000.0}]
    set x2 [expr {$x2 - 1000.0}]
    set dx [expr {[tx [expr {($x1 + $x2) / 2.0}]] - ($x1 + $x2) / 2.0}]
    set dy [expr {[ty [expr {($y1 + $y2) / 2.0}]] - ($y1 + $y2) / 2.0}]
    place $name $type [expr {$x + $dx}] [expr {$y + $dy}] {*}$args
    return [list $x1 $y1 $x2 $y2]
}

proc via_stack {x y from to} {
    set layers {metal1 metal2 metal3 metal4}
    set low [expr {min([lsearch $layers $from], [lsearch $layers $to])}]
    set high [expr {max([lsearch $layers $from], [lsearch $layers $to])}]
    for {set k $low} {$k < $high} {incr k} {
        switch [lindex $layers $k] {
            metal1 { m1_to_m2 $x $y }
            metal2 { m2_to_m3 $x $y; square metal3 $x $y 0.25 }
            metal3 { m3_to_m4 $x $y }
        }
    }
}

# ---------------------------------------------------------------------------------------------
# Straps of side p: net, layer, width, y. Side n has the turned copy of each. In the inner gap a
# side's two virtual-ground nets run side by side on metal4, because Magic gives a narrow strap
# about 75 aF/um to the substrate even over a metal3 strap, and the pair shares its inner edges.
# The vssa lines keep the straps 2 um from anything that is not DC and run the full width.

set strap_template [list \
    holdp_l metal4 0.3 [expr {$row_top(3) + 4.5}] \
    holdp_r metal3 0.8 [expr {$row_top(3) + 4.5}] \
    holdp_r metal3 0.6 [expr {$row_bottom(1) - 8.5}] \
    topp    metal4 0.3 [expr {$row_top(1) + 5.7}] \
    holdp_l metal4 0.3 [expr {$row_top(1) + 5.0}] \
    dac1p   metal1 0.3 [expr {$row_bottom(2) - 1.5}] \
    dac2p   metal1 0.3 [expr {$row_bottom(2) - 3.5}] \
    csp     metal1 0.3 [expr {$row_bottom(2) - 5.5}] \
]
set shield_template [list \
    metal3 0.4 [expr {$row_top(3) + 1.6}] \
    metal3 0.4 [expr {$row_top(3) + 6.5}] \
    metal3 0.4 [expr {$row_top(1) + 1.6}] \
    metal3 0.4 [expr {$row_top(1) + $gap_shield}] \
    metal1 0.3 [expr {$row_bottom(2) - 2.5}] \
    metal1 0.3 [expr {$row_bottom(2) - 4.5}] \
]

# Straps in physical coordinates, both sides: key net,layer,y
array set strap {}
foreach turned_side {0 1} {
    set turned $turned_side
    foreach {net layer strap_width y} $strap_template {
        set strap([side_net $net],$layer,[ty $y]) [list $strap_width {}]
    }
}
set turned 0

proc gap_of {y} {
    for {set k 0} {$k < $::rows - 1} {incr k} {
        if {$y > $::row_top($k) && $y < $::row_bottom([expr {$k + 1}])} { return $k }
    }
    return -1
}

# The strap of a net in the gap on one side of a row, nearest the row first
proc find_strap {net row direction layers} {
    set gap [expr {$direction eq "up" ? $row : $row - 1}]
    set best {}
    foreach key [array names ::strap $net,*] {
        lassign [split $key ,] name layer y
        if {[lsearch $layers $layer] < 0 || [gap_of $y] != $gap} continue
        set distance [expr {abs($y - ($direction eq "up" ? $::row_top($row) : $::row_bottom($row)))}]
        if {$best eq "" || $distance < [lindex $best 0]} { set best [list $distance $layer $y] }
    }
    return [lrange $best 1 2]
}

proc reach {net layer y x} {
    set key $net,$layer,$y
    lassign $::strap($key) strap_width xs
    set ::strap($key) [list $strap_width [concat $xs $x]]
}

# ---------------------------------------------------------------------------------------------
# Units and dummies. The dummies' plates are joined to each other along the outer rows, and the
# outer columns and the centre dummy reach vssa on metal2. No metal3 but a unit's own may come
# within 1.2 um of its bottom plate (capm.2b), so the columns between units stay empty.

set placement [open $out/${cell}_units.txt w]
for {set k 0} {$k < $rows} {incr k} {
    for {set c 0} {$c < $columns} {incr c} {
        set name [lindex $array $k $c]
        set x [column_x $c]
        set y $row_bottom($k)
        place c${k}_$c sky130_fd_pr__cap_mim_m3_1 $x $y w $unit l $unit m 1
        puts $placement "$name [expr {$x + $unit_width / 2.0}] [expr {$y + $unit_height / 2.0}]"
        if {$name ne "d"} continue
        rect metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + 14.3}] [expr {$y + 12.725}]
        if {$c < $columns - 1 && [lindex $array $k [expr {$c + 1}]] eq "d"} {
            rect metal3 [expr {$x + 14.0}] [expr {$y + 1.0}] [expr {$x + $unit_pitch + 0.5}] [expr {$y + 12.12}]
            rect metal4 [expr {$x + 14.0}] [expr {$y + 1.0}] [expr {$x + $unit_pitch + 0.5}] [expr {$y + 12.12}]
        }
    }
}
close $placement

set trunk_nets {vssa vcmi vcm vdda p12 p12_b p34e p34 rst1 rst1_b}
set index 0
foreach net $trunk_nets {
    set trunk_y($net) [expr {-2.0 - $index * 1.0}]
    incr index
}

# Shields, both sides, full width. Every shield crosses a metal2 link under each outer dummy
# column, which is tied to the dummies beside their bottom-plate strips (no via2 may stand under a
# MIM cap) and to the vssa trunk.
set links [list 13.6 [expr {[column_x [expr {$columns - 1}]] + 13.6}]]
foreach xl $links {
    rect metal2 [expr {$xl - 0.2}] [expr {$trunk_y(vssa) - 0.16}] [expr {$xl + 0.2}] [expr {$row_top([expr {$rows - 1}]) - 1.0}]
    m1_to_m2 $xl $trunk_y(vssa)
    for {set k 0} {$k < $rows} {incr k} {
        m2_to_m3 $xl [expr {($row_bottom($k) + $row_top($k)) / 2.0}]
    }
}
foreach turned_side {0 1} {
    set turned $turned_side
    foreach {layer shield_width y} $shield_template {
        trect $layer 0 [expr {$y - $shield_width / 2.0}] $width [expr {$y + $shield_width / 2.0}]
        foreach xl $links {
            if {$layer eq "metal1"} { m1_to_m2 $xl [ty $y] } else { m2_to_m3 $xl [ty $y] }
        }
    }
}
set turned 0

# The centre dummy, down to the shield of side p's band
set xd [expr {[column_x 5] + 13.6}]
set yd [expr {$row_bottom(2) + 0.4}]
m2_to_m3 $xd $yd
rect metal2 [expr {$xd - 0.15}] [expr {$row_bottom(2) - 2.5}] [expr {$xd + 0.15}] $yd
m1_to_m2 $xd [expr {$row_bottom(2) - 2.5}]

# ---------------------------------------------------------------------------------------------
# Tabs from the units to their straps. A top plate leaves on metal4 at the unit's middle and passes
# under the other strap of a bundle on metal3 if it must. A bottom plate leaves on metal3 at its
# right, drops to metal2 at once and passes under everything on its way.

# A unit's tab to the nearest strap of its net in the given directions; 0 where none is found
proc attach {tab x row directions net layers} {
    foreach direction $directions {
        lassign [find_strap $net $row $direction $layers] layer ys
        if {$layer ne ""} {
            $tab $x $row $direction $net $layer $ys
            return 1
        }
    }
    return 0
}

proc top_tab {x row direction net layer ys} {
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set edge [expr {$direction eq "up" ? $::row_top($row) - 0.395 : $::row_bottom($row) + 0.395}]
    set start $edge

    # Under a strap of another net on metal3
    foreach key [array names ::strap] {
        lassign [split $key ,] other other_layer yo
        if {$other_layer ne "metal4" || $other eq $net} continue
        if {($yo - $edge) * ($yo - $ys) >= 0} continue
        set y1 [expr {$yo - $sign * 0.67}]
        set y2 [expr {$yo + $sign * 0.67}]
        rect metal4 [expr {$x - 0.25}] $start [expr {$x + 0.25}] $y1
        m3_to_m4 $x $y1
        rect metal3 [expr {$x - 0.22}] $y1 [expr {$x + 0.22}] $y2
        m3_to_m4 $x $y2
        set start $y2
    }
    rect metal4 [expr {$x - 0.25}] $start [expr {$x + 0.25}] $ys
    reach $net $layer $ys $x
}

proc bottom_tab {x row direction net layer ys} {
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set edge [expr {$direction eq "up" ? $::row_top($row) : $::row_bottom($row)}]
    rect metal3 [expr {$x - 0.2}] [expr {$edge - $sign * 0.2}] [expr {$x + 0.2}] [expr {$edge + $sign * 0.5}]
    set yv [expr {$edge + $sign * 0.3}]
    m2_to_m3 $x $yv
    rect metal2 [expr {$x - 0.15}] $yv [expr {$x + 0.15}] $ys
    if {$layer eq "metal3"} { m2_to_m3 $x $ys } else { m1_to_m2 $x $ys }
    reach $net $layer $ys $x
}

set orphans {}
for {set k 1} {$k < $rows - 1} {incr k} {
    for {set c 1} {$c < $columns - 1} {incr c} {
        set name [lindex $array $k $c]
        if {$name eq "d"} continue
        lassign $plates($name) top bottom
        set x [column_x $c]

        # The CD units of side n lie above and below the centre dummy. cd2n's top plate reaches
        # the cs1n unit up and to the right on metal5, over the hold unit of side n beside it, and
        # its bottom plate passes under the dummy on metal2.
        if {$name eq "cd2n"} {
            set beside [lindex $plates([lindex $array $k [expr {$c + 1}]]) 0]
            set above [lindex $plates([lindex $array [expr {$k + 1}] [expr {$c + 2}]]) 0]
            if {$beside ne "holdn_l" || $above ne "topn"} {
                error "cd2n at row $k, column $c has no route to topn (beside $beside, above $above)"
            }
            set xt [expr {$x + 6.56}]
            set xn [expr {[column_x [expr {$c + 1}]] + 12.0}]
            set xm [expr {[column_x [expr {$c + 2}]] + 6.56}]
            set yu [expr {($row_bottom($k) + $row_top($k)) / 2.0 + 2.5}]
            set yg [expr {($row_top($k) + $row_bottom([expr {$k + 1}])) / 2.0 + 1.0}]
            set ym [expr {($row_bottom([expr {$k + 1}]) + $row_top([expr {$k + 1}])) / 2.0}]
            rect metal5 [expr {$xt - 0.8}] [expr {$yu - 0.8}] [expr {$xn + 0.8}] [expr {$yu + 0.8}]
            rect metal5 [expr {$xn - 0.8}] [expr {$yu - 0.8}] [expr {$xn + 0.8}] [expr {$yg + 0.8}]
            rect metal5 [expr {$xn - 0.8}] [expr {$yg - 0.8}] [expr {$xm + 0.8}] [expr {$yg + 0.8}]
            rect metal5 [expr {$xm - 0.8}] [expr {$yg - 0.8}] [expr {$xm + 0.8}] [expr {$ym + 0.8}]
            foreach {xv yv} [list $xt $yu $xm $ym] {
                rect metal4 [expr {$xv - 0.7}] [expr {$yv - 0.7}] [expr {$xv + 0.7}] [expr {$yv + 0.7}]
                square via4 $xv $yv 0.59
            }
            lassign [find_strap dac2n [expr {$k + 1}] up metal1] layer ys
            set xb [expr {$x + 8.6}]
            rect metal3 [expr {$xb - 0.2}] [expr {$row_top($k) - 0.2}] [expr {$xb + 0.2}] [expr {$row_top($k) + 0.5}]
            m2_to_m3 $xb [expr {$row_top($k) + 0.3}]
            rect metal2 [expr {$xb - 0.15}] [expr {$row_top($k) + 0.3}] [expr {$xb + 0.15}] $ys
            m1_to_m2 $xb $ys
            reach dac2n metal1 $ys $xb
            continue
        }

        if {![attach top_tab [expr {$x + 6.56}] $k {up down} $top {metal4 metal3}]} {
            lappend orphans "$name at row $k, column $c (top plate $top)"
        }
        if {![attach bottom_tab [expr {$x + 10.6}] $k {down up} $bottom {metal3 metal1}]} {
            lappend orphans "$name at row $k, column $c (bottom plate $bottom)"
        }
    }
}
# A unit whose nets have no strap beside its row is left open, so that LVS reports it.
foreach orphan $orphans { puts "int1_bank: no strap for $orphan" }

# ---------------------------------------------------------------------------------------------
# Switch column of side p, left of the array, and its turned copy on the right. Plate nets come in
# from the array on buses between the column and the array, nearest the array the virtual ground
# (holdp_l, then topp). Port, supply and phase nets have buses on the far side of the column. Every
# terminal reaches its bus on metal1 and climbs there.

set plate_bus {holdp_l {metal4 -2.5} topp {metal3 -5.0} holdp_r {metal3 -10.0}
               csp {metal3 -12.0} dac1p {metal3 -13.5} dac2p {metal3 -15.0}}
set port_bus {vgp -28.0 vcmi -30.5 vcm -31.7 vssa -32.9 vdda -34.1 vop -35.3 p12 -36.5 p12_b -37.7
              p34e -38.9 p34 -40.1 rst1 -41.3 rst1_b -42.5 d1n -43.7 d1p_b -44.9 d2n -46.1 d2p_b -47.3}
set column_x -21.5
set ring_left -25.0
set ring_right -18.0

proc span {net y} {
    if {![info exists ::bus_span($net)]} { set ::bus_span($net) [list $y $y] }
    lassign $::bus_span($net) low high
    set ::bus_span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

proc switch_device {name partner type w l drain gate source y} {
    set instance [expr {$::turned ? $partner : $name}]
    lassign [tplace $instance sky130_fd_pr__$type [expr {$::column_x - 0.5}] $y \
                 w $w l $l nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 0] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set half [expr {($l + 0.29) / 2.0}]
    set yg [expr {$y2 - 0.165}]

    # Source and gate to the far side
    set xs [expr {$xc - $half}]
    tvia square_mcon $xs $yc
    trect metal1 [dict get $::port_bus $source] [expr {$yc - 0.15}] [expr {$xs + 0.15}] [expr {$yc + 0.15}]
    tvia m1_to_m2 [dict get $::port_bus $source] $yc
    span $source $yc
    tvia square_mcon $xc $yg
    trect metal1 [dict get $::port_bus $gate] [expr {$yg - 0.145}] [expr {$xc + 0.2}] [expr {$yg + 0.145}]
    tvia m1_to_m2 [dict get $::port_bus $gate] $yg
    span $gate $yg

    # Drain to its plate bus
    set xd [expr {$xc + $half}]
    lassign [dict get $::plate_bus $drain] layer xb
    tvia square_mcon $xd $yc
    trect metal1 [expr {$xd - 0.15}] [expr {$yc - 0.15}] $xb [expr {$yc + 0.15}]
    via_stack [tx $xb] [ty $yc] metal1 $layer
    span $drain $yc
    return [expr {$y2 - $y1}]
}

proc square_mcon {x y} { square mcon $x $y 0.085 }

foreach turned_side {0 1} {
    set turned $turned_side
    array unset bus_span

    # NMOS from the top down, then their tap ring
    set cursor [expr {$row_top(1) + 7.5}]
    set top_n $cursor
    foreach {name mate type w l drain gate source} $nmos {
        set y [expr {$cursor - $w - 0.88}]
        switch_device $name $mate $type $w $l $drain $gate $source $y
        set cursor [expr {$y - 1.2}]
    }
    set bottom_n [expr {$cursor + 1.2}]
    set ring_n [list $ring_left [expr {$bottom_n - 1.6 - 0.41}] $ring_right [expr {$top_n + 1.6 + 0.41}]]

    # PMOS from the bottom up, in their well
    set cursor [expr {$row_bottom(2) + 3.0}]
    set bottom_p $cursor
    foreach {name mate type w l drain gate source} $pmos {
        set height_p [switch_device $name $mate $type $w $l $drain $gate $source $cursor]
        set cursor [expr {$cursor + $height_p + 1.2}]
    }
    set top_p [expr {$cursor - 1.2}]
    set ring_p [list $ring_left [expr {$bottom_p - 1.6 - 0.41}] $ring_right [expr {$top_p + 1.6 + 0.41}]]

    foreach {kind box net} [list p $ring_n vssa n $ring_p vdda] {
        lassign $box x1 y1 x2 y2
        set xa [tx $x1]; set xb [tx $x2]; set ya [ty $y1]; set yb [ty $y2]
        if {$kind eq "n"} {
            rect nwell [expr {min($xa, $xb) - 0.4}] [expr {min($ya, $yb) - 0.4}] \
                [expr {max($xa, $xb) + 0.4}] [expr {max($ya, $yb) + 0.4}]
        }
        ring $kind [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
        set yt [expr {$y1 + 0.205}]
        tvia square_mcon [expr {$x1 + 0.205}] $yt
        trect metal1 [dict get $port_bus $net] [expr {$yt - 0.15}] [expr {$x1 + 0.36}] [expr {$yt + 0.15}]
        tvia m1_to_m2 [dict get $port_bus $net] $yt
        span $net $yt
    }

    # Plate buses with the straps that come in from the array
    foreach key [array names strap] {
        lassign [split $key ,] net layer y
        set logical_net [side_net $net]
        if {![dict exists $plate_bus $logical_net]} continue
        lassign $strap($key) strap_width reached
        if {$reached eq ""} continue
        lassign [dict get $plate_bus $logical_net] bus_layer xb
        set far [expr {$turned ? [tx [tcl::mathfunc::min {*}$reached]] : [tcl::mathfunc::max {*}$reached]}]
        set far [expr {$far + 0.5}]
        set yl [ty $y]
        if {$layer eq "metal4" && $bus_layer eq "metal3"} {
            # The bundle's topp strap passes the holdp_l bus on metal3.
            trect metal4 -0.8 [expr {$yl - $strap_width / 2.0}] $far [expr {$yl + $strap_width / 2.0}]
            tvia m3_to_m4 -0.8 $yl
            trect metal3 $xb [expr {$yl - 0.2}] -0.8 [expr {$yl + 0.2}]
        } else {
            trect $layer $xb [expr {$yl - $strap_width / 2.0}] $far [expr {$yl + $strap_width / 2.0}]
            if {$layer ne $bus_layer} { via_stack [tx $xb] $y $layer $bus_layer }
        }
        span $logical_net $yl
    }
    foreach net [dict keys $plate_bus] {
        lassign [dict get $plate_bus $net] layer xb
        lassign $bus_span($net) low high
        trect $layer [expr {$xb - 0.25}] [expr {$low - 0.3}] [expr {$xb + 0.25}] [expr {$high + 0.3}]
        set plate_span([side_net $net]) [list [ty $low] [ty $high]]
    }

    # vssa beside topp, tied to the full-width shield above the bundle
    lassign $bus_span(topp) low high
    set top_shield [expr {$row_top(1) + $gap_shield}]
    trect metal3 -7.75 [expr {$low - 1.5}] -7.25 [expr {$top_shield + 0.2}]
    trect metal3 -7.75 [expr {$top_shield - 0.2}] 0.2 [expr {$top_shield + 0.2}]

    # Far-side buses. The shared ones run from the trunk below the array past the whole column, so
    # that a side's port buses have the same neighbours over their length on both sides.
    set block_top [expr {max([ty [lindex $ring_p 3]], [ty [lindex $ring_n 1]]) + 0.5}]
    foreach net [dict keys $port_bus] {
        if {![info exists bus_span($net)]} continue
        set xb [dict get $port_bus $net]
        lassign $bus_span($net) low high
        set ya [expr {min([ty [expr {$low - 0.3}]], [ty [expr {$high + 0.3}]])}]
        set yb [expr {max([ty [expr {$low - 0.3}]], [ty [expr {$high + 0.3}]])}]
        if {[info exists trunk_y($net)]} {
            set ya [expr {$trunk_y([lindex $trunk_nets end]) - 0.3}]
            set yb $block_top
            m1_to_m2 [tx $xb] $trunk_y($net)
            set trunk_end($net,$turned) [tx $xb]
        }
        rect metal2 [expr {[tx $xb] - 0.2}] $ya [expr {[tx $xb] + 0.2}] $yb
        set port_spot([side_net $net]) [list [tx $xb] [expr {($ya + $yb) / 2.0}]]
    }
}
set turned 0

# Trunk below the array
foreach net $trunk_nets {
    if {![info exists trunk_end($net,0)]} continue
    set y $trunk_y($net)
    set x1 $trunk_end($net,0)
    set x2 [expr {$net eq "vssa" ? max($trunk_end($net,1), [column_x $columns]) : $trunk_end($net,1)}]
    rect metal1 [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}]
}

# ---------------------------------------------------------------------------------------------
# Labels: the ports, and the inner nets that the benches probe

set ports {csp csn vgp vgn vop von p12 p12_b p34e p34e_b p34 p34_b d1p d1p_b d1n d1n_b d2p d2p_b d2n d2n_b
    rst1 rst1_b vcm vcmi vdda vssa}
foreach {net spot} [array get port_spot] {
    lassign $spot x y
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c metal2
    port make
}
foreach turned_side {0 1} {
    set turned $turned_side
    foreach net [dict keys $plate_bus] {
        lassign [dict get $plate_bus $net] layer xb
        set name [side_net $net]
        lassign $plate_span($name) low high
        box values [um [tx $xb]] [um $low] [um [tx $xb]] [um $low]
        label $name c $layer
        if {[lsearch -exact $ports $name] >= 0} { port make }
    }
}
set turned 0

# A port that the bank does not use (p34e_b, p34_b) still gets its pin, on a short stub of its own.
set x [expr {[dict get $port_bus d2p_b] - 2.0}]
foreach net $ports {
    if {[info exists port_spot($net)] || [lsearch {csp csn} $net] >= 0} continue
    rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 2.0
    box values [um $x] [um 1.0] [um $x] [um 1.0]
    label $net c metal2
    port make
    set x [expr {$x - 1.2}]
}

select top cell
gds write $out/$cell.gds
puts "$cell: written to $out"
quit -noprompt
