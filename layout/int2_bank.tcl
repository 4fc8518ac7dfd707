# Second integrator's capacitor bank with its switches, drawn with the kit's Magic device generators (make layout)

# The switches sit in two rows below the array, NMOS then PMOS, with channels of metal3 tracks
# between the rows and above every array row. Each net climbs a metal4 riser on the right, where
# every track of that net ends, so no general router is needed.

set cell int2_bank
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
# Switches: name, type, width, length, drain, gate, source. The Q4 short of the OTA inputs (M25) is
# drawn as two halves with their drains on opposite inputs, since the gate's drop runs beside the drain's
# and would otherwise couple p4 into vgp alone.

set nmos {
    m1  nfet_01v8_lvt 1 0.15 botp    p12t  vop
    m3  nfet_01v8_lvt 1 0.15 topp    p12e  vcmi
    m4  nfet_01v8_lvt 2 0.15 topp    p3    vgp
    m5  nfet_01v8_lvt 1 0.15 botp    p3    vcm
    m7  nfet_01v8_lvt 2 0.15 holdp_l p3    vgp
    m8  nfet_01v8_lvt 2 0.15 holdp_r p3    vop
    m10 nfet_01v8_lvt 1 0.15 holdp_l rst2  vcmi
    m11 nfet_01v8_lvt 1 0.15 holdp_r rst2  vcm
    m25 nfet_01v8_lvt 1 0.15 vgp     p4    vgn
    m25b nfet_01v8_lvt 1 0.15 vgn    p4    vgp
    m26 nfet_01v8_lvt 2 0.15 vop     p4    von
    m23 nfet_01v8_lvt 1 0.15 holdn_r rst2  vcm
    m22 nfet_01v8_lvt 1 0.15 holdn_l rst2  vcmi
    m20 nfet_01v8_lvt 2 0.15 holdn_r p3    von
    m19 nfet_01v8_lvt 2 0.15 holdn_l p3    vgn
    m17 nfet_01v8_lvt 1 0.15 botn    p3    vcm
    m16 nfet_01v8_lvt 2 0.15 topn    p3    vgn
    m15 nfet_01v8_lvt 1 0.15 topn    p12e  vcmi
    m13 nfet_01v8_lvt 1 0.15 botn    p12t  von
}
set pmos {
    m2  pfet_01v8_lvt 2 0.35 botp    p12t_b vop
    m6  pfet_01v8_lvt 2 0.35 botp    p3_b   vcm
    m9  pfet_01v8_lvt 4 0.35 holdp_r p3_b   vop
    m12 pfet_01v8_lvt 2 0.35 holdp_r rst2_b vcm
    m27 pfet_01v8_lvt 4 0.35 vop     p4_b   von
    m24 pfet_01v8_lvt 2 0.35 holdn_r rst2_b vcm
    m21 pfet_01v8_lvt 4 0.35 holdn_r p3_b   von
    m18 pfet_01v8_lvt 2 0.35 botn    p3_b   vcm
    m14 pfet_01v8_lvt 2 0.35 botn    p12t_b von
}

# ---------------------------------------------------------------------------------------------
# Array: one row a line from the bottom, dummies (d) in a ring. The two Cs2 units are a mirror pair
# about the centre, which is a dummy, and each side's three Ch2 units mirror the other side's.

set array {
    {d d    d   d    d}
    {d ch2p ch2n ch2p d}
    {d cs2p d    cs2n d}
    {d ch2n ch2p ch2n d}
    {d d    d   d    d}
}
# Unit nets: top plate, bottom plate
array set plates {
    d    {vssa vssa}
    cs2p {topp botp}
    cs2n {topn botn}
    ch2p {holdp_l holdp_r}
    ch2n {holdn_l holdn_r}
}
# Top plates and the OTA inputs: their tracks have shields on either side, and their risers stand only
# beside each other and beside quiet nets. A vgp track beside p4 put 7.5 fF from the Q4 short's gate
# on one input alone, whose edge at the end of Q4 read as 1.1 % FS of offset at -0.5 FS.
set top_nets {topp topn holdp_l holdn_l vgp vgn}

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
    set shield 0
    foreach net $top_nets {
        if {[lsearch -exact $nets $net] >= 0} { lappend order $net shield[incr shield] }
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

# A switch row: the gate leaves from a metal1 strap left of the source, so that the source, drain
# and gate drops of a minimum-length device keep their spacing on metal2.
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
        set offset [expr {min(0.25, $w / 4.0)}]
        li_to_m2 [expr {$xc - $half}] [expr {$yc - $offset}]
        pin $row high $source [expr {$xc - $half}] [expr {$yc - $offset}]
        li_to_m2 [expr {$xc + $half}] [expr {$yc + $offset}]
        pin [expr {$row + 1}] low $drain [expr {$xc + $half}] [expr {$yc + $offset}]
        set yg [expr {$y2 - 0.165}]
        set xg [expr {$xc - $half - 0.55}]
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

set unit 12.72
set unit_width 14.58
set unit_height 13.12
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
        set xt [expr {$x1 + 6.56}]
        set xb [expr {$x1 + 14.32}]
        set yt [expr {$y1 + 6.56}]
        set yb [expr {$y1 + 12.8}]
        set channel [expr {3 + $k}]
        rect metal4 [expr {$xt - 0.3}] $yt [expr {$xt + 0.3}] [expr {[track_y $channel low $top] + 0.22}]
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
set order {vssa topp topn vcm holdp_l holdn_l vcmi vgp vgn vdda}
foreach net $nets {
    if {[lsearch -exact $order $net] < 0} { lappend order $net }
}
set nets $order
set index 0
foreach net $nets {
    set riser_x($net) [expr {$right + 3.0 + 2.0 * $index}]
    incr index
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
    rect metal3 [expr {$reach($key) - 0.2}] [expr {$ty - 0.2}] [expr {$xr + 0.2}] [expr {$ty + 0.2}]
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

set ports {vgp vgn vop von p12e p12e_b p12t p12t_b p3 p3_b p4 p4_b rst2 rst2_b vcm vcmi vdda vssa}
foreach net $nets {
    box values [um $riser_x($net)] [um [lindex $riser_span($net) 1]] \
        [um $riser_x($net)] [um [lindex $riser_span($net) 1]]
    label $net c metal4
    if {[lsearch -exact $ports $net] >= 0} { port make }
}

# A port that the bank does not use (p12e_b) still gets its pin, on a short riser of its own.
set x [expr {$right + 3.0 + 2.0 * [llength $nets]}]
foreach net $ports {
    if {[lsearch -exact $nets $net] >= 0} continue
    rect metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 2.0
    box values [um $x] [um 1.0] [um $x] [um 1.0]
    label $net c metal4
    port make
    set x [expr {$x + 2.0}]
}

select top cell
gds write $out/$cell.gds
puts "$cell: written to $out"
quit -noprompt
