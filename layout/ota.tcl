# OTA core with its mirror bias, drawn with the kit's Magic device generators (make layout)

# Every terminal leaves its row on a metal2 drop to a metal3 track in the channel beside the row.
# Nets that reach several channels climb a metal4 riser on the right, so no general router is needed.

set out build/layout
file mkdir $out

drc off
load ota -force
snap internal
box values 0 0 0 0

proc um {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                                   [expr {$x + $half}] [expr {$y + $half}] }

# Contact stacks
proc li_to_m2 {x y} {
    square mcon $x $y 0.085
    square metal1 $x $y 0.16
    square via1 $x $y 0.13
    square metal2 $x $y 0.16
}
proc m1_to_m2 {x y} {
    square metal1 $x $y 0.16
    square via1 $x $y 0.13
    square metal2 $x $y 0.16
}
proc m2_to_m3 {x y} {
    square metal2 $x $y 0.2
    square via2 $x $y 0.14
    square metal3 $x $y 0.2
}
proc m3_to_m4 {x y} {
    square metal3 $x $y 0.22
    square via3 $x $y 0.16
    square metal4 $x $y 0.22
}

# Devices are placed by their lower-left corner; the geometry is read back from the cell.
array set device {}
proc place {name type x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set bbox [box values]
    select clear
    set x1 [expr {[lindex $bbox 0] / 200.0}]
    set y1 [expr {[lindex $bbox 1] / 200.0}]
    set x2 [expr {[lindex $bbox 2] / 200.0}]
    set y2 [expr {[lindex $bbox 3] / 200.0}]
    set ::device($name) [list $x1 $y1 $x2 $y2]
    return [list $x1 $y1 $x2 $y2]
}

proc top_of {args} {
    set top -1e9
    foreach name $args { set top [expr {max($top, [lindex $::device($name) 3])}] }
    return $top
}

# w is the width of one finger
proc mos {name type x y w l nf} {
    return [place $name sky130_fd_pr__$type $x $y w $w l $l nf $nf m 1 guard 0 \
                topc 1 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 0]
}

# Pins: channel, side (low or high), net, x, y where the drop starts
set pins {}
proc pin {channel side net x y} { lappend ::pins [list $channel $side $net $x $y] }

# A MOS instance: strips alternate source and drain from the left, the gates are strapped on
# metal1 over the top contacts and leave upwards from the middle.
proc mos_pins {name l nf source drain gate below above} {
    lassign $::device($name) x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        li_to_m2 $x $yc
        pin $below high [expr {$i % 2 ? $drain : $source}] $x $yc
    }
    set yg [expr {$y2 - 0.185}]
    set first [expr {$xc - ($nf - 1) / 2.0 * $pitch}]
    for {set j 0} {$j < $nf} {incr j} {
        square mcon [expr {$first + $j * $pitch}] $yg 0.085
    }
    rect metal1 [expr {$first - 0.2}] [expr {$yg - 0.145}] \
        [expr {$first + ($nf - 1) * $pitch + 0.2}] [expr {$yg + 0.145}]
    m1_to_m2 $xc $yg
    pin $above low $gate $xc $yg
}

# Tap rings: a 0.41 um tap with a contact strip and local interconnect
proc ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 $y1 $x2 [expr {$y1 + 0.41}]
    rect $diff $x1 [expr {$y2 - 0.41}] $x2 $y2
    rect $diff $x1 $y1 [expr {$x1 + 0.41}] $y2
    rect $diff [expr {$x2 - 0.41}] $y1 $x2 $y2
    set a [expr {$x1 + 0.12}]
    set b [expr {$x2 - 0.12}]
    set c [expr {$y1 + 0.12}]
    set d [expr {$y2 - 0.12}]
    rect $cont [expr {$a + 0.5}] $c [expr {$b - 0.5}] [expr {$c + 0.17}]
    rect $cont [expr {$a + 0.5}] [expr {$d - 0.17}] [expr {$b - 0.5}] $d
    rect $cont $a [expr {$c + 0.5}] [expr {$a + 0.17}] [expr {$d - 0.5}]
    rect $cont [expr {$b - 0.17}] [expr {$c + 0.5}] $b [expr {$d - 0.5}]
    rect locali $a $c $b [expr {$c + 0.17}]
    rect locali $a [expr {$d - 0.17}] $b $d
    rect locali $a $c [expr {$a + 0.17}] $d
    rect locali [expr {$b - 0.17}] $c $b $d
}

# Ring around a row, tied into the channel below at its bottom left corner
proc row_ring {kind x1 y1 x2 y2 net channel} {
    ring $kind $x1 $y1 $x2 $y2
    set x [expr {$x1 + 1.5}]
    set y [expr {$y1 + 0.205}]
    li_to_m2 $x $y
    pin $channel high $net $x $y
}

set margin 1.6
set gap 0.6

# ---------------------------------------------------------------------------------------------
# Row 0: degeneration and bias resistors in one row, dummies at the ends

set row0_bottom 0.0
set x [expr {$margin + 0.41}]
set y [expr {$row0_bottom + 0.41 + $margin}]
# The degeneration resistors are shorter than the bias units, since they carry 11.5 uA to the
# replica's 2 uA through five units.
proc unit {name x y} {
    set l [expr {$name in {r1 r2} ? 59.6 : 68.5}]
    return [place $name sky130_fd_pr__res_high_po_1p41 $x [expr {$y + 68.5 - $l}] w 1.41 l $l m 1 nx 1 guard 0]
}
proc unit_pins {name bottom top} {
    lassign $::device($name) x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yt [expr {$y2 - 1.2825}]
    set yb [expr {$y1 + 1.2825}]
    m1_to_m2 $xc $yt
    m1_to_m2 $xc $yb
    pin 1 low $top $xc $yt
    pin 0 high $bottom $xc $yb
}

# unit order and ends (bottom, top)
set units {
    rdummy1 vssa vssa
    r9 vbpa1 vbpa0
    r3 bias1 bias0
    r10 vbpa1 vbpa2
    r4 bias1 bias2
    r11 vbpa3 vbpa2
    r1 vssa degp
    r5 bias3 bias2
    r2 vssa degn
    r12 vbpa3 vbpa4
    r6 bias3 bias4
    r13 vssa vbpa4
    r7 vssa bias4
    rdummy2 vssa vssa
}
foreach {name bottom top} $units {
    lassign [unit $name $x $y] x1 y1 x2 y2
    unit_pins $name $bottom $top
    set x [expr {$x2 + 1.2}]
}

# 0.35 um resistors as snakes; the lower end is on the left, the upper on the right
proc snake {name x y l nx bottom top} {
    lassign [place $name sky130_fd_pr__res_high_po_0p35 $x $y w 0.35 l $l m 1 nx $nx \
                 snake 1 guard 0] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set offset [expr {($nx - 1) / 2.0 * 0.83}]
    set yt [expr {$y2 - 1.15}]
    set yb [expr {$y1 + 1.67}]
    li_to_m2 [expr {$xc + $offset}] $yt
    li_to_m2 [expr {$xc - $offset}] $yb
    pin 1 low $top [expr {$xc + $offset}] $yt
    pin 0 high $bottom [expr {$xc - $offset}] $yb
    return $x2
}
set x [expr {$x + 1.0}]
set x [expr {[snake r8 $x $y 34.6 3 vbcm ibias] + 2.0}]
set x [expr {[snake r14 $x $y 54.6 3 vssa vbpcs] + 2.0}]
set x [expr {[snake r15 $x $y 70.7 5 vdda vbpcr] + 2.0}]
set x [expr {[snake r16 $x $y 69.7 5 vssa vbncr] + 2.0}]

set row0_top [expr {$y + 73.06 + $margin + 0.41}]
set row0_right [expr {$x - 2.0 + $margin + 0.41}]
row_ring p 0.0 $row0_bottom $row0_right $row0_top vssa 0

# vbcm filter capacitor, left of the resistor row
lassign [place c1 sky130_fd_pr__cap_mim_m3_1 -24.0 [expr {$row0_bottom + 20.0}] w 16 l 16 m 1] \
    cap_x1 cap_y1 cap_x2 cap_y2

# ---------------------------------------------------------------------------------------------
# Channel heights are set by their track counts; rows above follow.

set tracks(0,high) {vssa vbcm vdda bias1 bias3 vbpa1 vbpa3}
set tracks(0,low) {}
set tracks(1,low) {vssa degp degn bias0 bias2 bias4 vbpa0 vbpa2 vbpa4 ibias vbpcs vbpcr vbncr}
set tracks(1,high) {vssa foldp foldn degp degn ibias bias0 vbp vbpa0 vbpc vbpcs}
set tracks(2,low) {vssa cmc ibias}
set tracks(2,high) {vssa foldp foldn vop von vbnc vbncr}
set tracks(3,low) {vssa vbnc}
set tracks(3,high) {vdda vop von topp topn vbpc vbpcr}
set tracks(4,low) {vdda vbpc}
set tracks(4,high) {tail foldp foldn}
set tracks(5,low) {vgp tail vgn}
set tracks(5,high) {vdda topp topn vbp vbnc}
set tracks(6,low) {vbp}
set tracks(6,high) {vdda tail}
set tracks(7,low) {vbp}
set tracks(7,high) {}

# The input tracks are spread out to keep coupling off the input capacitance.
array set track_pitch {0 1.2 1 1.2 2 1.2 3 1.2 4 1.2 5 2.4 6 1.2 7 1.2}
proc channel_height {channel} {
    set count [expr {[llength $::tracks($channel,low)] + [llength $::tracks($channel,high)]}]
    return [expr {2.0 + $count * $::track_pitch($channel) + 1.0}]
}

# Channel 0 lies below row 0
set channel_bottom(0) [expr {$row0_bottom - [channel_height 0]}]
set channel_top(0) $row0_bottom
set channel_bottom(1) $row0_top
set channel_top(1) [expr {$row0_top + [channel_height 1]}]

# ---------------------------------------------------------------------------------------------
# Row 1: sinks, bias diode M13 beside its copy M14, and M16, in one row of W=5 L=4 units

set row1_bottom $channel_top(1)
set y [expr {$row1_bottom + 0.41 + $margin}]
set x [expr {$margin + 0.41}]
set sinks {
    sdummy1 vssa vssa vssa
    m11a degp foldp cmc
    m12a degn foldn cmc
    m12b degn foldn cmc
    m11b degp foldp cmc
    m11c degp foldp cmc
    m13 bias0 ibias ibias
    m16 vbpcs vbpc ibias
    m14 vbpa0 vbp ibias
    m12c degn foldn cmc
    m12d degn foldn cmc
    m12e degn foldn cmc
    m11d degp foldp cmc
    m11e degp foldp cmc
    sdummy2 vssa vssa vssa
}
set row1_height 0
foreach {name source drain gate} $sinks {
    set w [expr {$name eq "m16" ? 2.5 : ([string match {m1[12]?} $name] ? 5.75 : 5)}]
    lassign [mos $name nfet_01v8 $x $y $w 4 1] x1 y1 x2 y2
    set row1_height [expr {max($row1_height, $y2 - $y1)}]
    set x [expr {$x2 + $gap}]
}
foreach {name source drain gate} $sinks {
    mos_pins $name 4 1 $source $drain $gate 1 2
}
set row1_top [expr {$y + $row1_height + $margin + 0.41}]
set row1_right [expr {$x - $gap + $margin + 0.41}]
row_ring p 0.0 $row1_bottom $row1_right $row1_top vssa 1

set channel_bottom(2) $row1_top
set channel_top(2) [expr {$row1_top + [channel_height 2]}]

# ---------------------------------------------------------------------------------------------
# Rows 2 and 3: a cascode pair with its bias replica between them. Each device is name, finger
# width, length, fingers, vertical offset, source, drain and gate. The row sits on the channel below
# it, takes its pins from that channel and the one above, and returns its right edge; an n row gets
# its own well on vdda.

proc cascode_row {row type kind net devices} {
    set bottom $::channel_top($row)
    set y [expr {$bottom + 0.41 + $::margin}]
    set x [expr {$::margin + 0.41}]
    set names {}
    set count [expr {[llength $devices] / 8}]
    foreach {name w l nf dy source drain gate} $devices {
        lassign [mos $name $type $x [expr {$y + $dy}] $w $l $nf] x1 y1 x2 y2
        lappend names $name
        set x [expr {$x2 + ([llength $names] < $count ? 2 : 1) * $::gap}]
    }
    foreach {name w l nf dy source drain gate} $devices {
        mos_pins $name $l $nf $source $drain $gate $row [expr {$row + 1}]
    }
    set top [expr {[top_of {*}$names] + $::margin + 0.41}]
    set right [expr {$x - $::gap + $::margin + 0.41}]
    if {$kind eq "n"} {
        rect nwell -0.4 [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
    }
    row_ring $kind 0.0 $bottom $right $top $net $row
    set above [expr {$row + 1}]
    set ::channel_bottom($above) $top
    set ::channel_top($above) [expr {$top + [channel_height $above]}]
    return $right
}

# Row 2: NMOS cascodes with the vbnc replica between them
set row2_right [cascode_row 2 nfet_01v8 p vssa {
    m9  5 2 4 0   foldp vop   vbnc
    m19 4 2 1 0   vbncr vbnc  vbnc
    m10 5 2 4 0   foldn von   vbnc
}]

# Row 3: PMOS cascodes with the vbpc replica between them, in a well on vdda
set row3_right [cascode_row 3 pfet_01v8_lvt n vdda {
    m7  5 1 2 0   topp  vop   vbpc
    m17 2 1 1 1.5 vbpcr vbpc  vbpc
    m8  5 1 2 0   topn  von   vbpc
}]

# ---------------------------------------------------------------------------------------------
# Row 4: input pair, common centroid ABBA ABBA ABBA ABBA with a dummy at each end, in its own well
# on the tail. A is M1 and B is M2; each unit is two 9.25 um fingers around a shared drain.

set row4_bottom $channel_top(4)
set y [expr {$row4_bottom + 0.41 + $margin}]
set x [expr {$margin + 0.41}]

# unit, gate, drain
set pair {
    D tail tail
    A vgp foldp
    B vgn foldn
    B vgn foldn
    A vgp foldp
    A vgp foldp
    B vgn foldn
    B vgn foldn
    A vgp foldp
    A vgp foldp
    B vgn foldn
    B vgn foldn
    A vgp foldp
    A vgp foldp
    B vgn foldn
    B vgn foldn
    A vgp foldp
    D tail tail
}
set index 0
set order [open $out/ota_pair.txt w]
foreach {unit gate drain} $pair {
    set name pair[incr index]
    lassign [mos $name pfet_01v8_lvt $x $y 9.25 0.8 2] x1 y1 x2 y2
    puts $order "$unit [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]"
    set x [expr {$x2 + $gap}]
    mos_pins $name 0.8 2 tail $drain $gate 4 5
}
close $order
set row4_top [expr {[top_of pair1] + $margin + 0.41}]
set row4_right [expr {$x - $gap + $margin + 0.41}]
rect nwell -0.4 [expr {$row4_bottom - 0.4}] [expr {$row4_right + 0.4}] [expr {$row4_top + 0.4}]
row_ring n 0.0 $row4_bottom $row4_right $row4_top tail 4

set channel_bottom(5) $row4_top
set channel_top(5) [expr {$row4_top + [channel_height 5]}]

# ---------------------------------------------------------------------------------------------
# Row 5: top sources M5 and M6 on either side of their diode M15, with the vbnc source M18.
# Fingers are at most 21 um long so that no P diffusion lies 15 um from the ring.

proc source_row {number devices} {
    set bottom $::channel_top($number)
    set y [expr {$bottom + 0.41 + $::margin}]
    set x [expr {$::margin + 0.41}]
    set top $y
    foreach {name w nf drain} $devices {
        lassign [mos $name pfet_01v8 $x $y $w 16 $nf] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + $::gap}]
    }
    foreach {name w nf drain} $devices {
        mos_pins $name 16 $nf vdda $drain vbp $number [expr {$number + 1}]
    }
    set top [expr {$top + $::margin + 0.41}]
    set right [expr {$x - $::gap + $::margin + 0.41}]
    rect nwell -0.4 [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
    row_ring n 0.0 $bottom $right $top vdda $number
    set ::channel_bottom([expr {$number + 1}]) $top
    set ::channel_top([expr {$number + 1}]) [expr {$top + [channel_height [expr {$number + 1}]]}]
    return $right
}
set row5_right [source_row 5 {
    m5 20 4 topp
    m15 15.75 2 vbp
    m18 16 1 vbnc
    m6 20 4 topn
}]

# ---------------------------------------------------------------------------------------------
# Row 6: the two tail halves

set row6_right [source_row 6 {
    m3 20.8 5 tail
    m4 20.8 5 tail
}]

# ---------------------------------------------------------------------------------------------
# Tracks, jogs and risers

set right 0
foreach edge [list $row0_right $row1_right $row2_right $row3_right $row4_right $row5_right $row6_right] {
    set right [expr {max($right, $edge)}]
}
set risers {vssa vdda ibias foldp foldn vop von topp topn vbp vbpc vbpcr vbnc vbncr tail}
set index 0
foreach net $risers {
    set riser_x($net) [expr {$right + 3.0 + 2.0 * $index}]
    incr index
}

proc track_y {channel side net} {
    set position [lsearch -exact $::tracks($channel,$side) $net]
    if {$position < 0} { error "net $net has no $side track in channel $channel" }
    if {$side eq "low"} {
        return [expr {$::channel_bottom($channel) + 1.5 + $position * $::track_pitch($channel)}]
    }
    return [expr {$::channel_top($channel) - 1.5 - $position * $::track_pitch($channel)}]
}

array set reach {}
foreach entry $pins {
    lassign $entry channel side net x y
    set ty [track_y $channel $side $net]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    m2_to_m3 $x $ty
    set key $channel,$side,$net
    if {![info exists reach($key)]} { set reach($key) [list $x $x] }
    lassign $reach($key) low high
    set reach($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Local nets with pins on both sides of a channel meet on a jog left of the rows.
set jog_x -1.6
foreach key [lsort [array names reach]] {
    lassign [split $key ,] channel side net
    if {$side ne "low" || [info exists riser_x($net)]} continue
    if {![info exists reach($channel,high,$net)]} continue
    set low_y [track_y $channel low $net]
    set high_y [track_y $channel high $net]
    rect metal2 [expr {$jog_x - 0.13}] $low_y [expr {$jog_x + 0.13}] $high_y
    m2_to_m3 $jog_x $low_y
    m2_to_m3 $jog_x $high_y
    foreach other {low high} {
        lassign $reach($channel,$other,$net) low high
        set reach($channel,$other,$net) [list [expr {min($low, $jog_x)}] $high]
    }
    set jog_x [expr {$jog_x - 1.2}]
}

# vbcm capacitor: its metal3 bottom plate joins the vssa track of channel 0 and its metal4 top
# plate comes down to the vbcm track below it.
set vssa_y [track_y 0 high vssa]
set vbcm_y [track_y 0 high vbcm]
set cap_xc [expr {($cap_x1 + $cap_x2) / 2.0}]
set top_x [expr {$cap_x1 + 3.3}]
rect metal3 [expr {$cap_xc - 1.0}] [expr {$vssa_y - 0.2}] [expr {$cap_xc + 1.0}] [expr {$cap_y1 + 1.0}]
lset reach(0,high,vssa) 0 $cap_xc
rect metal4 [expr {$top_x - 0.3}] $vbcm_y [expr {$top_x + 0.3}] [expr {$cap_y1 + 5.0}]
m3_to_m4 $top_x $vbcm_y
lset reach(0,high,vbcm) 0 $top_x

array set riser_span {}
foreach key [array names reach] {
    lassign [split $key ,] channel side net
    lassign $reach($key) low high
    set ty [track_y $channel $side $net]
    if {[info exists riser_x($net)]} {
        set high $riser_x($net)
        m3_to_m4 $high $ty
        if {![info exists riser_span($net)]} { set riser_span($net) [list $ty $ty] }
        lassign $riser_span($net) bottom top
        set riser_span($net) [list [expr {min($bottom, $ty)}] [expr {max($top, $ty)}]]
    }
    rect metal3 [expr {$low - 0.2}] [expr {$ty - 0.2}] [expr {$high + 0.2}] [expr {$ty + 0.2}]
}
foreach net $risers {
    lassign $riser_span($net) bottom top
    rect metal4 [expr {$riser_x($net) - 0.3}] [expr {$bottom - 0.3}] \
        [expr {$riser_x($net) + 0.3}] [expr {$top + 0.3}]
}

# ---------------------------------------------------------------------------------------------
# Port labels on metal

proc port_label {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make
}
foreach net {vgp vgn vop von cmc vbcm ibias vdda vssa} {
    switch $net {
        vgp { port_label vgp metal3 [lindex $reach(5,low,vgp) 0] [track_y 5 low vgp] }
        vgn { port_label vgn metal3 [lindex $reach(5,low,vgn) 0] [track_y 5 low vgn] }
        cmc { port_label cmc metal3 [lindex $reach(2,low,cmc) 0] [track_y 2 low cmc] }
        vbcm { port_label vbcm metal3 [lindex $reach(0,high,vbcm) 0] [track_y 0 high vbcm] }
        default { port_label $net metal4 $riser_x($net) [lindex $riser_span($net) 1] }
    }
}

select top cell
gds write $out/ota.gds
puts "ota: written to $out"
quit -noprompt
