# Feedforward adder's capacitor array with its switches, drawn with the kit's Magic device generators (make layout)

# The switches sit in two rows below the array, NMOS then PMOS, with channels of metal3 tracks
# between the rows and above every array row. Each net climbs a metal4 riser on the right, where
# every track of that net ends, so no general router is needed.

set cell adder
set out build/layout
file mkdir $out

drc off
load $cell -force
snap internal
box values 0 0 0 0

source layout/array_common.tcl

array set device {}

# Pins: channel, side (low from the row below, high from the row above), net, x, y where the drop starts
set pins {}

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
# The summing nodes float while the comparators decide. In the switch channels, where phase lines
# run, their tracks have vssa shields on either side. The array channels carry no phase line, and
# there two empty track places on either side of a summing-node track stand in for the shields,
# because shields at the track pitch put about 140 fF of Cp on each side.
set top_nets {sump sumn}

# ---------------------------------------------------------------------------------------------
# Tracks. Channel 0 lies below the NMOS row, channel 1 between the switch rows, channel 2 above the
# PMOS row, and channel 3 + k above array row k. A switch's source drops to the channel below its
# row, and its drain and gate climb to the channel above. Pins from the row below a channel land on
# its low tracks and pins from the row above on its high tracks, so no two drops can meet.

array set tracks {}
want 0 high vssa
foreach {name type w l drain gate source} $nmos { want 0 high $source }
foreach {name type w l drain gate source} $nmos { want 1 low $drain; want 1 low $gate }
want 1 high vdda
foreach {name type w l drain gate source} $pmos { want 1 high $source }
foreach {name type w l drain gate source} $pmos { want 2 low $drain; want 2 low $gate }

set rows [llength $array]
for {set k 0} {$k < $rows} {incr k} {
    set channel [expr {3 + $k}]
    set nets {}
    foreach unit [lindex $array $k] {
        foreach net $plates($unit) {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    set order {vssa}
    set gap 0
    foreach net $top_nets {
        if {[lsearch -exact $nets $net] >= 0} { lappend order gap[incr gap] $net gap[incr gap] shield[incr gap] }
    }
    foreach net $nets {
        if {[lsearch -exact $order $net] < 0} { lappend order $net }
    }
    set tracks($channel,low) $order
    set tracks($channel,high) {}
}
set channels [expr {3 + $rows}]

# Top-plate tracks in the switch channels get their shields too.
set shield 100
for {set channel 0} {$channel < 3} {incr channel} {
    foreach side {low high} {
        set order {}
        foreach net $tracks($channel,$side) {
            if {[lsearch -exact $top_nets $net] >= 0} {
                lappend order shield[incr shield] $net shield[incr shield]
            } else {
                lappend order $net
            }
        }
        set tracks($channel,$side) $order
    }
}

set pitch 1.2

set margin 1.6
set gap 1.6

# A switch row: the source and drain vias stand outside the device on metal1 tabs, because the
# 0.5 um switches have no room for two of them on their diffusion. The gate leaves from a metal1
# strap further left.
proc switch_row {row kind devices net} {
    set bottom $::channel_top($row)
    set y [expr {$bottom + 0.41 + $::margin}]
    set x [expr {$::margin + 0.41 + 0.6}]
    set top $y
    foreach {name type w l drain gate source} $devices {
        lassign [place $name sky130_fd_pr__$type $x $y w $w l $l nf 1 m 1 guard 0 \
                     topc 1 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 0] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + $::gap}]

        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        set half [expr {($l + 0.29) / 2.0}]
        set xs [expr {$xc - $half - 0.2}]
        set xd [expr {$xc + $half + 0.2}]
        square mcon [expr {$xc - $half}] $yc 0.085
        rect metal1 [expr {$xs - 0.16}] [expr {$yc - 0.16}] [expr {$xc - $half + 0.115}] [expr {$yc + 0.16}]
        m1_to_m2 $xs $yc
        pin $row high $source $xs $yc
        square mcon [expr {$xc + $half}] $yc 0.085
        rect metal1 [expr {$xc + $half - 0.115}] [expr {$yc - 0.16}] [expr {$xd + 0.16}] [expr {$yc + 0.16}]
        m1_to_m2 $xd $yc
        pin [expr {$row + 1}] low $drain $xd $yc
        set yg [expr {$y2 - 0.165}]
        set xg [expr {$xc - $half - 0.75}]
        square mcon $xc $yg 0.085
        rect metal1 [expr {$xg - 0.16}] [expr {$yg - 0.145}] [expr {$xc + 0.2}] [expr {$yg + 0.145}]
        m1_to_m2 $xg $yg
        pin [expr {$row + 1}] low $gate $xg $yg
    }
    set top [expr {$top + $::margin + 0.41}]
    set right [expr {$x - $::gap + $::margin + 0.41}]
    if {$kind eq "n"} {
        rect nwell -0.4 [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
    }
    ring $kind 0.0 $bottom $right $top
    set xt [expr {1.5}]
    set yt [expr {$bottom + 0.205}]
    li_to_m2 $xt $yt
    pin $row high $net $xt $yt
    set ::channel_bottom([expr {$row + 1}]) $top
    set ::channel_top([expr {$row + 1}]) [expr {$top + [channel_height [expr {$row + 1}]]}]
    return $right
}

set channel_bottom(0) [expr {-[channel_height 0]}]
set channel_top(0) 0.0
set nmos_right [switch_row 0 p $nmos vssa]
set pmos_right [switch_row 1 n $pmos vdda]

# ---------------------------------------------------------------------------------------------
# Capacitor array. The unit's top plate is metal4 over the MIM, and its bottom plate comes up to a
# metal4 strip on the right; both leave upwards on metal4 to the channel above the row.

set unit 3.932
set unit_width [expr {$unit + 1.86}]
set unit_height [expr {$unit + 0.4}]
set unit_pitch [expr {$unit_width + 1.5}]
set placement [open $out/${cell}_units.txt w]
for {set k 0} {$k < $rows} {incr k} {
    set y [expr {$channel_top([expr {2 + $k}]) + 1.0}]
    set x [expr {$margin + 0.41}]
    set channel_bottom([expr {3 + $k}]) [expr {$y + $unit_height + 1.0}]
    set channel_top([expr {3 + $k}]) [expr {$channel_bottom([expr {3 + $k}]) + [channel_height [expr {3 + $k}]]}]
    set index 0
    foreach name [lindex $array $k] {
        lassign [place c${k}_$index sky130_fd_pr__cap_mim_m3_1 $x $y w $unit l $unit m 1] x1 y1 x2 y2
        puts $placement "$name [expr {$x1 + $unit_width / 2.0}] [expr {$y1 + $unit_height / 2.0}]"
        lassign $plates($name) top bottom
        set xt [expr {$x1 + $unit_height / 2.0}]
        set xb [expr {$x1 + $unit + 1.6}]
        set yt [expr {$y1 + $unit_height / 2.0}]
        set yb [expr {$y1 + $unit + 0.08}]
        set channel [expr {3 + $k}]
        rect metal4 [expr {$xt - 0.2}] $yt [expr {$xt + 0.2}] [expr {[track_y $channel low $top] + 0.22}]
        rect metal4 [expr {$xb - 0.24}] $yb [expr {$xb + 0.24}] [expr {[track_y $channel low $bottom] + 0.22}]
        lappend pins [list $channel low $top $xt 0 stub]
        lappend pins [list $channel low $bottom $xb 0 stub]
        set x [expr {$x + $unit_pitch}]
        incr index
    }
    set array_right [expr {$x - 1.5}]
}
close $placement

# ---------------------------------------------------------------------------------------------
# Tracks and risers

set right [expr {max($nmos_right, $pmos_right, $array_right)}]
set nets {}
foreach entry $pins { lappend nets [lindex $entry 2] }
set nets [lsort -unique $nets]
set order {vssa sump sumn vsum vcm vdda}
foreach net $nets {
    if {[lsearch -exact $order $net] < 0} { lappend order $net }
}
set nets $order
# The summing-node risers stand 4 um from their neighbours, against 2 um for the others.
set x [expr {$right + 3.0}]
foreach net $nets {
    if {[lsearch -exact $top_nets $net] >= 0} { set x [expr {$x + 2.0}] }
    set riser_x($net) $x
    set x [expr {$x + ([lsearch -exact $top_nets $net] >= 0 ? 4.0 : 2.0)}]
}

array set reach {}
array set riser_span {}
foreach entry $pins {
    lassign $entry channel side net x y kind
    set ty [track_y $channel $side $net]
    if {$kind eq "stub"} {
        m3_to_m4 $x $ty
    } else {
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        m2_to_m3 $x $ty
    }
    set key $channel,$side,$net
    if {![info exists reach($key)]} { set reach($key) $x }
    set reach($key) [expr {min($reach($key), $x)}]
}

# Shields run the full width on vssa
for {set channel 0} {$channel < $channels} {incr channel} {
    foreach side {low high} {
        foreach entry $tracks($channel,$side) {
            if {[string match shield* $entry]} { set reach($channel,$side,$entry) [expr {$margin + 0.41}] }
        }
    }
}

foreach key [array names reach] {
    lassign [split $key ,] channel side net
    set ty [track_y $channel $side $net]
    if {[string match shield* $net]} { set net vssa }
    set xr $riser_x($net)
    set half [expr {[lsearch -exact $top_nets $net] >= 0 ? 0.15 : 0.2}]
    rect metal3 [expr {$reach($key) - 0.2}] [expr {$ty - $half}] [expr {$xr + 0.2}] [expr {$ty + $half}]
    m3_to_m4 $xr $ty
    if {![info exists riser_span($net)]} { set riser_span($net) [list $ty $ty] }
    lassign $riser_span($net) low high
    set riser_span($net) [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
}
foreach net $nets {
    lassign $riser_span($net) low high
    rect metal4 [expr {$riser_x($net) - 0.3}] [expr {$low - 0.3}] [expr {$riser_x($net) + 0.3}] [expr {$high + 0.3}]
}

# ---------------------------------------------------------------------------------------------
# Labels on the risers: the ports, and the inner nets that the benches probe

set ports {vinp vinn vop von sump sumn p12e p12e_b p12t p12t_b p3 p3_b vcm vsum vdda vssa}
foreach net $nets {
    box values [um $riser_x($net)] [um [lindex $riser_span($net) 1]] \
        [um $riser_x($net)] [um [lindex $riser_span($net) 1]]
    label $net c metal4
    if {[lsearch -exact $ports $net] >= 0} { port make }
}

select top cell
gds write $out/$cell.gds
puts "$cell: written to $out"
quit -noprompt
