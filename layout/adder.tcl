# Feedforward adder's capacitor array with its switches, drawn with the kit's Magic device generators (make layout)

# The switches stand in two short rows at the array's lower edge, side p left of the centre line
# and side n its mirror on the right. Each plate leaves its unit on a stub into the gap beside it
# and runs out of the array on a local track, down the array's own side to the switches. The phase
# lines run only below and above the switch rows.

set cell adder
set out build/layout
file mkdir $out

drc off
load $cell -force
snap internal
box values 0 0 0 0

source layout/array_common.tcl
source layout/array_routing.tcl

array set device {}

# ---------------------------------------------------------------------------------------------
# Switches: name, type, width, length, drain, gate, source. Side p fills the left half of each row
# and side n mirrors it on the right.

set nmos {
    m1  nfet_01v8_lvt 0.5 0.15 inputp  p12t vinn
    m3  nfet_01v8_lvt 0.5 0.15 inputp  p3   vcm
    m5  nfet_01v8_lvt 0.5 0.15 firstp  p12t von
    m7  nfet_01v8_lvt 0.5 0.15 firstp  p3   vcm
    m9  nfet_01v8_lvt 0.5 0.15 secondp p12t vcm
    m11 nfet_01v8_lvt 1   0.15 secondp p3   vop
    m13 nfet_01v8_lvt 0.5 0.15 sump    p12e vsum
    m27 nfet_01v8_lvt 0.5 0.15 sumn    p12e vsum
    m25 nfet_01v8_lvt 1   0.15 secondn p3   von
    m23 nfet_01v8_lvt 0.5 0.15 secondn p12t vcm
    m21 nfet_01v8_lvt 0.5 0.15 firstn  p3   vcm
    m19 nfet_01v8_lvt 0.5 0.15 firstn  p12t vop
    m17 nfet_01v8_lvt 0.5 0.15 inputn  p3   vcm
    m15 nfet_01v8_lvt 0.5 0.15 inputn  p12t vinp
}
set pmos {
    m2  pfet_01v8_lvt 1 0.35 inputp  p12t_b vinn
    m4  pfet_01v8_lvt 1 0.35 inputp  p3_b   vcm
    m6  pfet_01v8_lvt 1 0.35 firstp  p12t_b von
    m8  pfet_01v8_lvt 1 0.35 firstp  p3_b   vcm
    m10 pfet_01v8_lvt 1 0.35 secondp p12t_b vcm
    m12 pfet_01v8_lvt 2 0.35 secondp p3_b   vop
    m14 pfet_01v8_lvt 1 0.35 sump    p12e_b vsum
    m28 pfet_01v8_lvt 1 0.35 sumn    p12e_b vsum
    m26 pfet_01v8_lvt 2 0.35 secondn p3_b   von
    m24 pfet_01v8_lvt 1 0.35 secondn p12t_b vcm
    m22 pfet_01v8_lvt 1 0.35 firstn  p3_b   vcm
    m20 pfet_01v8_lvt 1 0.35 firstn  p12t_b vop
    m18 pfet_01v8_lvt 1 0.35 inputn  p3_b   vcm
    m16 pfet_01v8_lvt 1 0.35 inputn  p12t_b vinp
}

# ---------------------------------------------------------------------------------------------
# Array: one row a line from the bottom, dummies (d) in a ring. Every group (ap and an for Ca, fp
# and fn for Ca1, sp and sn for Ca2) has its centroid on the centre unit, which is a dummy. Ca has
# three units a side, so its two sides share the ring around the centre.

set array {
    {d d  d  d  d  d  d  d  d  d  d}
    {d d  sp sn fn d  fp sn sp d  d}
    {d fn sn sp fp sn sp sn sp sn d}
    {d sp sp sn fn sp sn fp sn sp d}
    {d fp sn sp d  ap an sn sp fn d}
    {d d  sp sn an d  ap sn sp d  d}
    {d fn sp sn ap an d  sp sn fp d}
    {d sp sn fp sn sp fn sn sp sp d}
    {d sn sp sn sp sn fp sp sn fn d}
    {d d  sp sn fp d  fn sn sp d  d}
    {d d  d  d  d  d  d  d  d  d  d}
}
# Unit nets: top plate, bottom plate
array set plates {
    d  {vssa vssa}
    ap {sump inputp}
    an {sumn inputn}
    fp {sump firstp}
    fn {sumn firstn}
    sp {sump secondp}
    sn {sumn secondn}
}
mirror_pairs {sump sumn inputp inputn firstp firstn secondp secondn vop von vinp vinn}
set side_p {sump inputp firstp secondp}

# ---------------------------------------------------------------------------------------------
# Switch slots from the left, each with the net of its left contact. Side n mirrors side p, and
# every PMOS stands over the NMOS of its transmission gate, so their drops share the same tracks.
# Ca1 of each side samples the other side's output, so vop and von cross the centre line.

set slot_pitch 2.4
set nmos_slots {
    m13 sump  m9 secondp  m1 inputp  m3 inputp  m7 firstp  m5 firstp  m11 secondp
    m25 von  m19 vop  m21 vcm  m17 vcm  m15 vinp  m23 vcm  m27 vsum
}
set pmos_slots {
    m14 0 sump  m10 1 secondp  m2 2 inputp  m4 3 inputp  m8 4 firstp  m6 5 firstp  m12 6 secondp
    m26 7 von  m20 8 vop  m22 9 vcm  m18 10 vcm  m16 11 vinp  m24 12 vcm  m28 13 vsum
}

# Channel heights of the contacts' nets between the rows, from the bottom. Each side's plates come
# in from its own edge, the outermost lowest, so no plate track crosses another plate's descent.
array set level {
    sump 0 sumn 0 secondp 1 secondn 1 inputp 2 inputn 2 firstp 3 firstn 3
    vinn 4 vinp 4 vsum 5 vop 6 vcm 7 von 8
}
set descents {sump secondp inputp firstp}

# ---------------------------------------------------------------------------------------------
# Heights, from the phase channel below the NMOS row up to the array

set margin 1.6
set phase_nmos {vssa p12e p12t p3}
set phase_pmos {vdda p12e_b p12t_b p3_b}

nmos_row 1.88
set channel_base [expr {$nmos_top + 1.7}]
foreach net [array names level] { set track($net) [expr {$channel_base + 1.2 * $level($net)}] }
set pmos_bottom [expr {$channel_base + 1.2 * 8 + 2.0}]
set pmos_edge [expr {$pmos_bottom + 0.41 + $margin + 3.0}]
set pmos_top [expr {$pmos_edge + $margin + 0.41}]
set y [expr {$pmos_top + 1.0}]
foreach net $phase_pmos { set bus($net) $y; set y [expr {$y + 1.0}] }

set unit_width [expr {3.932 + 1.86}]
set unit_height [expr {3.932 + 0.4}]
set unit_pitch [expr {$unit_width + 1.5}]

# ---------------------------------------------------------------------------------------------
# Array place and switch rows

set last_slot 13
source layout/switch_rows.tcl

# Contacts to the channel between the rows. An NMOS via stands 0.1 um outside its contact, so the
# neighbouring contact's drop clears it.
proc contact_drop {name side kind} {
    lassign $::contact($name,$side) net x y
    set shift [expr {$kind eq "n" && ![info exists ::tabbed($name)] ? ($side eq "left" ? -0.1 : 0.1) : 0.0}]
    set ty $::track($net)
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    m2_to_m3 [expr {$x + $shift}] $ty
    junction a_$net $net metal3 $ty [expr {$x + $shift}]
}
foreach {name left} $nmos_slots { contact_drop $name left n; contact_drop $name right n }
foreach {name index left} $pmos_slots { contact_drop $name left p; contact_drop $name right p }

# The DC nets reach across both sides
foreach net {vcm vsum} {
    foreach x [list $row_left $row_right] { junction a_$net $net metal3 $track($net) $x }
}

# ---------------------------------------------------------------------------------------------
# Capacitor array. Bottom plates leave on a metal3 stub down into the gap below the unit, and top
# plates on a metal4 stub up into the gap above, each to a metal2 track of its own in that gap.
# Tracks of side p leave the array on the left and side n's on the right, and a gap holds as many
# track heights as its overlapping tracks need.

proc unit_x {column} { expr {$::unit_pitch * $column} }

# Stubs by gap (numbered by the row below it): net, x of the via, and the plate's own x
array set stubs {}
for {set k 0} {$k < $rows} {incr k} {
    set index 0
    foreach name [lindex $array $k] {
        set x1 [unit_x $index]
        lassign $plates($name) top bottom
        if {$name ne "d"} {
            set p [expr {$top in $side_p}]
            lappend stubs([expr {$k - 1}]) [list $bottom bottom [expr {$x1 + 4.8}] $index]
            lappend stubs($k) [list $top top [expr {$x1 + ($p ? 1.0 : 2.6)}] $index]
        }
        incr index
    }
}

# Dummies join their neighbours across the gaps. A group of them that reaches no dummy of the ring
# joins the left column through the gap above one of its units.
proc dummy {k i} {
    if {$k < 0 || $i < 0 || $k >= $::rows || $i >= $::columns} { return 0 }
    expr {[lindex $::array $k $i] eq "d"}
}
proc join_group {k i} {
    set queue [list [list $k $i]]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell k i
        if {![dummy $k $i] || [info exists ::joined($k,$i)]} continue
        set ::joined($k,$i) 1
        lappend queue [list [expr {$k - 1}] $i] [list [expr {$k + 1}] $i] [list $k [expr {$i - 1}]] [list $k [expr {$i + 1}]]
    }
}
array set joined {}
join_group 0 0
for {set k 1} {$k < $rows - 1} {incr k} {
    for {set i 1} {$i < $columns - 1} {incr i} {
        if {![dummy $k $i] || [info exists joined($k,$i)]} continue
        join_group $k $i
        lappend stubs($k) [list vssa top [expr {[unit_x $i] + 2.0}] $i]
        lappend stubs($k) [list vssa bridge [expr {[unit_x 0] + 2.2}] 0]
    }
}

# Track heights. Top-plate tracks take the lowest heights and bottom-plate tracks the highest,
# one height apart, so no stub crosses a track of the other kind. Ca1's tracks lie lowest of the
# bottom plates, because they are the OTA's load in the first hold, and Ca2's many stubs then cross
# no other net. Side p's tracks reach the left edge and side n's the right edge.
array set gap_level {}
set gap_levels 1
set order {sump sumn vssa - firstp firstn - inputp inputn secondp secondn}
for {set g 0} {$g < $rows - 1} {incr g} {
    if {![info exists stubs($g)]} continue
    array unset span
    foreach stub $stubs($g) {
        lassign $stub net kind x
        if {![info exists span($net)]} { set span($net) [list $x $x] }
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x + 0.6)}]]
    }
    set taken {}
    set floor 0
    foreach net $order {
        if {$net eq "-"} {
            foreach entry $taken { set floor [expr {max($floor, [lindex $entry 0] + 2)}] }
            continue
        }
        if {![info exists span($net)]} continue
        lassign $span($net) low high
        if {$net in $side_p} { set low -10.0 } elseif {$net ne "vssa"} { set high [expr {$array_width + 10.0}] }
        set chosen $floor
        while {1} {
            set free 1
            foreach entry $taken {
                lassign $entry other_level other_low other_high
                if {$other_level == $chosen && $low < $other_high + 1.0 && $other_low < $high + 1.0} { set free 0 }
            }
            if {$free} break
            incr chosen
        }
        lappend taken [list $chosen $low $high]
        set gap_level($g,$net) $chosen
        set gap_levels [expr {max($gap_levels, $chosen + 1)}]
    }
}
set row_gap [expr {3.0 + ($gap_levels - 1) * 1.0}]
set row_pitch [expr {$unit_height + $row_gap}]
proc unit_y {row} { expr {$::array_bottom + $::row_pitch * $row} }
proc gap_y {below level} { expr {[unit_y $below] + $::unit_height + 1.5 + 1.0 * $level} }

set placement [open $out/${cell}_units.txt w]
for {set k 0} {$k < $rows} {incr k} {
    set index 0
    foreach name [lindex $array $k] {
        lassign [place_unit $placement $name $k $index 3.932] x1 y1
        if {$name eq "d"} {
            rect metal4 [expr {$x1 + 3.8}] [expr {$y1 + 1.2}] [expr {$x1 + 5.4}] [expr {$y1 + 3.2}]
        }
        incr index
    }
}
close $placement

for {set g 0} {$g < $rows - 1} {incr g} {
    if {![info exists stubs($g)]} continue
    foreach stub $stubs($g) {
        lassign $stub net kind xs
        set gy [gap_y $g $gap_level($g,$net)]
        switch $kind {
            bottom {
                rect metal3 [expr {$xs - 0.2}] [expr {$gy - 0.2}] [expr {$xs + 0.2}] [expr {[unit_y [expr {$g + 1}]] + 0.2}]
                m2_to_m3 $xs $gy
                junction g${g}_$net $net metal2 $gy $xs
            }
            top {
                rect metal4 [expr {$xs - 0.2}] [expr {[unit_y $g] + 3.7}] [expr {$xs + 0.2}] [expr {$gy + 0.2}]
                m3_to_m4 $xs $gy
                rect metal3 [expr {$xs - 0.22}] [expr {$gy - 0.2}] [expr {$xs + 0.8}] [expr {$gy + 0.2}]
                m2_to_m3 [expr {$xs + 0.6}] $gy
                junction g${g}_$net $net metal2 $gy [expr {$xs + 0.6}]
            }
            bridge {
                m3_to_m4 $xs $gy
                m2_to_m3 $xs $gy
                rect metal3 [expr {$xs - 0.3}] [expr {$gy - 0.22}] [expr {$xs + 0.3}] [expr {$gy + 0.22}]
                junction g${g}_$net $net metal2 $gy $xs
            }
        }
    }
}

# Dummy ring: neighbours joined on metal4 across the gaps
for {set k 0} {$k < $rows} {incr k} {
    for {set i 0} {$i < $columns} {incr i} {
        if {![dummy $k $i]} continue
        set x1 [unit_x $i]
        set y1 [unit_y $k]
        if {[dummy $k [expr {$i + 1}]]} {
            rect metal4 [expr {$x1 + 5.4}] [expr {$y1 + 1.2}] [expr {$x1 + $unit_pitch + 0.6}] [expr {$y1 + 3.2}]
        }
        if {[dummy [expr {$k + 1}] $i]} {
            rect metal4 [expr {$x1 + 1.2}] [expr {$y1 + 3.7}] [expr {$x1 + 3.2}] [expr {$y1 + $row_pitch + 0.6}]
        }
    }
}

# Descents: each side's plate tracks leave the gaps at its own edge
place_descents $descents
set dummy_strap 2.2
source layout/descents.tcl

# Summing-node ballast: a metal2 plate on each summing node between vssa plates on metal1 and
# metal3, beside the array. It holds the node's own capacitance where the threshold taps were set
# (about 147 fF a side), since the local tracks carry about 30 fF less than the full-width ones did,
# and its lengths take up the difference between the two sides' tracks.
proc ballast {net inner outer row length} {
    set sign [expr {$outer > $inner ? 1 : -1}]
    set y1 [expr {[unit_y $row] + 2.2 - $length / 2.0}]
    set y2 [expr {$y1 + $length}]
    rect metal2 $inner $y1 $outer $y2
    rect metal1 [expr {$inner - $sign * 0.5}] [expr {$y1 - 0.5}] [expr {$outer + $sign * 1.5}] [expr {$y2 + 0.5}]
    rect metal3 [expr {$inner - $sign * 0.5}] [expr {$y1 - 0.5}] [expr {$outer + $sign * 1.5}] [expr {$y2 + 0.5}]
    set xv [expr {$outer + $sign * 0.9}]
    foreach y [list [expr {$y1 + 1.0}] [expr {$y2 - 1.0}]] {
        m1_to_m2 $xv $y
        m2_to_m3 $xv $y
    }

    # Its vssa to the dummy column, and the plate to the summing node's descent
    set yd [expr {[unit_y $row] + 2.2}]
    set xc [expr {$outer + $sign * 0.9}]
    m3_to_m4 $xc $yd
    set xu [expr {[unit_x [expr {$sign > 0 ? $::columns - 1 : 0}]] + 2.2}]
    rect metal4 [expr {$xc + $sign * 0.3}] [expr {$yd - 1.0}] $xu [expr {$yd + 1.0}]
    set ys [expr {$y1 + 4.0}]
    set xd $::descent($net)
    rect metal2 $inner [expr {$ys - 0.2}] $xd [expr {$ys + 0.2}]
    m2_to_m3 $xd $ys
    if {$ys > $::descent_top($net)} { error "the ballast of $net lies above its descent" }
}
ballast sump -10.0 -14.0 5 25.9
ballast sumn [expr {$array_width + 10.0}] [expr {$array_width + 14.0}] 5 28.7

draw_tracks

# ---------------------------------------------------------------------------------------------
# Labels: the ports, and the inner nets that the benches probe

set ports {vinp vinn vop von sump sumn p12e p12e_b p12t p12t_b p3 p3_b vcm vsum vdda vssa}
set inner {inputp inputn firstp firstn secondp secondn}
label_nets $ports $inner

select top cell
gds write $out/$cell.gds
puts "$cell: written to $out"
quit -noprompt
