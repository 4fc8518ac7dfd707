# Bootstrapped sampling switch, drawn with the kit's Magic device generators (make layout)

# Sources and drains leave their row downwards and gates upwards on metal2, to metal3 tracks in the
# channels between rows. Nets that reach several channels climb a metal4 riser on the right.

set out build/layout
file mkdir $out

drc off
load bootstrap -force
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

# Contact stacks. The strip contacts and the metal2 pads under via2 are narrow, because strips of a
# 0.15 um device lie only 0.44 um apart and a drop passes its neighbour's pad.
proc strip_to_m2 {x y} {
    square mcon $x $y 0.085
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc m1_to_m2 {x y} {
    square metal1 $x $y 0.16
    square via1 $x $y 0.13
    square metal2 $x $y 0.16
}
proc m2_to_m3 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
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

proc mos {name type x y w l nf} {
    return [place $name sky130_fd_pr__$type $x $y w $w l $l nf $nf m 1 guard 0 \
                topc 1 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 0]
}

# Pins: channel, side (low or high), net, x, y where the drop starts
set pins {}
proc pin {channel side net x y} { lappend ::pins [list $channel $side $net $x $y] }

# Strips alternate source and drain from the left; the gates are strapped on metal1 over the top
# contacts and leave upwards from the middle.
proc mos_pins {name l nf source drain gate below above} {
    lassign $::device($name) x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        strip_to_m2 $x $yc
        pin $below high [expr {$i % 2 ? $drain : $source}] $x $yc
    }
    set yg [expr {$y2 - 0.165}]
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

set margin 1.6
set gap 0.6
set group_gap 2.5

# Channel heights are set by their track counts; rows above follow. On a high side the first track
# is the top one. The gatelow tracks lie beside vssa and vdda only, because a coupled kick from the
# rising gate or gtop lifts gatelow past VDDA while Mkeep, a minimum device, restores it.
set tracks(0,low) {}
set tracks(0,high) {gate gtop bottom in out vssa gatelow}
set tracks(1,low) {gate p34 p34_b vdda}
set tracks(1,high) {gate gtop top vdda gatelow}
set tracks(2,low) {gate gtop p34_b}
set tracks(2,high) {}

proc channel_height {channel} {
    set count [expr {[llength $::tracks($channel,low)] + [llength $::tracks($channel,high)]}]
    return [expr {2.0 + $count * 1.2 + 1.0}]
}

# A row of groups, each in its own ring (and for n rings its own well): a group is the ring's net
# followed by its devices, each as name, type, finger width, length, fingers, source, drain, gate.
# The row sits on the channel below it, takes its pins from that channel and the one above, and
# returns its right edge.
proc device_row {row kind groups} {
    set bottom $::channel_top($row)
    set y [expr {$bottom + 0.41 + $::margin}]
    set left 0.0
    set top $y
    set rings {}
    foreach {net devices} $groups {
        set x [expr {$left + $::margin + 0.41}]
        foreach {name type w l nf source drain gate} $devices {
            lassign [mos $name $type $x $y $w $l $nf] x1 y1 x2 y2
            set top [expr {max($top, $y2)}]
            set x [expr {$x2 + $::gap}]
        }
        foreach {name type w l nf source drain gate} $devices {
            mos_pins $name $l $nf $source $drain $gate $row [expr {$row + 1}]
        }
        set right [expr {$x - $::gap + $::margin + 0.41}]
        lappend rings [list $net $left $right]
        set left [expr {$right + $::group_gap}]
    }
    set top [expr {$top + $::margin + 0.41}]
    foreach entry $rings {
        lassign $entry net x1 x2
        if {$kind eq "n"} {
            rect nwell [expr {$x1 - 0.4}] [expr {$bottom - 0.4}] [expr {$x2 + 0.4}] [expr {$top + 0.4}]
        }
        ring $kind $x1 $bottom $x2 $top
        set x [expr {$x1 + 1.5}]
        set yt [expr {$bottom + 0.205}]
        strip_to_m2 $x $yt
        pin $row high $net $x $yt
    }
    set above [expr {$row + 1}]
    set ::channel_bottom($above) $top
    set ::channel_top($above) [expr {$top + [channel_height $above]}]
    return [expr {$left - $::group_gap}]
}

# Boost capacitor below channel 0 and left of the rows: its metal3 bottom plate rises to the bottom
# track, its top plate climbs on metal4 to the top track in channel 1.
set channel_top(0) 0.0
set channel_bottom(0) [expr {-[channel_height 0]}]
lassign [place cboost sky130_fd_pr__cap_mim_m3_1 -21.0 [expr {$channel_bottom(0) - 17.5}] \
             w 16 l 16 m 1] cap_x1 cap_y1 cap_x2 cap_y2

# ---------------------------------------------------------------------------------------------
# Row 0: the NMOS devices, with the switch at the right end beside the output

set row0_right [device_row 0 p {
    vssa {
        mdischarge nfet_01v8 8 0.15 1   vssa bottom p34_b
        mgateoff nfet_01v8 1 0.15 1     bottom gatelow p34_b
        mcascode nfet_01v8 1 0.15 1     gatelow gate vdda
        mkick nfet_01v8 0.5 0.15 1      bottom gtop p34
        mtopon nfet_01v8 0.5 0.15 1     bottom gtop gate
        mbottom nfet_01v8 4 0.15 1      bottom in gate
        mswitch nfet_01v8 10 0.15 1     in out gate
    }
}]

# ---------------------------------------------------------------------------------------------
# Row 1: the PMOS devices in a well on the top plate, and Mkeep in a well of its own on vdda

set row1_right [device_row 1 n {
    top {
        mcharge pfet_01v8 2 0.15 1      vdda top gate
        mtop pfet_01v8 4 0.15 1         top gate gtop
        mtopoff pfet_01v8 0.5 0.15 1    top gtop gate
    }
    vdda {
        mkeep pfet_01v8 0.42 0.15 1     vdda gatelow p34_b
    }
}]

# ---------------------------------------------------------------------------------------------
# Tracks, jogs and risers

set right [expr {max($row0_right, $row1_right)}]
set risers {gatelow vssa out gate gtop p34_b}
set index 0
foreach net $risers {
    set riser_x($net) [expr {$right + 2.0 + 1.5 * $index}]
    incr index
}

proc track_y {channel side net} {
    set position [lsearch -exact $::tracks($channel,$side) $net]
    if {$position < 0} { error "net $net has no $side track in channel $channel" }
    if {$side eq "low"} {
        return [expr {$::channel_bottom($channel) + 1.5 + $position * 1.2}]
    }
    return [expr {$::channel_top($channel) - 1.5 - $position * 1.2}]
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

# Boost capacitor plates
set bottom_y [track_y 0 high bottom]
set top_y [track_y 1 high top]
set cap_xc [expr {($cap_x1 + $cap_x2) / 2.0}]
set top_x [expr {$cap_x1 + 3.3}]
rect metal3 [expr {$cap_xc - 1.0}] [expr {$cap_y2 - 1.0}] [expr {$cap_xc + 1.0}] [expr {$bottom_y + 0.2}]
lassign $reach(0,high,bottom) low high
set reach(0,high,bottom) [list [expr {min($low, $cap_xc)}] [expr {max($high, $cap_xc)}]]
rect metal4 [expr {$top_x - 0.3}] [expr {$cap_y2 - 5.0}] [expr {$top_x + 0.3}] $top_y
m3_to_m4 $top_x $top_y
lassign $reach(1,high,top) low high
set reach(1,high,top) [list [expr {min($low, $top_x)}] [expr {max($high, $top_x)}]]

# A metal2 plate on vssa under the boost capacitor. At turn-on the gate charges from the capacitor
# before Mbottom joins the bottom plate to the input, and with only the plate's own 12 fF to
# ground the bottom node dipped 52 mV below vssa at ss, which put Mkick 51 mV past VDDA.
rect metal2 $cap_x1 $cap_y1 $cap_x2 $cap_y2
set shield_x [expr {$cap_x2 - 0.5}]
set vssa_y [track_y 0 high vssa]
rect metal2 [expr {$shield_x - 0.2}] $cap_y2 [expr {$shield_x + 0.2}] $vssa_y
m2_to_m3 $shield_x $vssa_y
lassign $reach(0,high,vssa) low high
set reach(0,high,vssa) [list [expr {min($low, $shield_x)}] $high]

array set riser_span {}
foreach key [array names reach] {
    lassign [split $key ,] channel side net
    lassign $reach($key) low high
    set high [expr {max($high, $low + 0.6)}]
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
# Port labels on metal, and labels on the inner nets that the sampler bench probes

proc net_label {net layer x y port} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    if {$port} { port make }
}
foreach {net channel side} {in 0 high p34 1 low vdda 1 low} {
    net_label $net metal3 [lindex $reach($channel,$side,$net) 1] [track_y $channel $side $net] 1
}
foreach net {out p34_b vssa} {
    net_label $net metal4 $riser_x($net) [lindex $riser_span($net) 1] 1
}
foreach net {gate gtop gatelow} {
    net_label $net metal4 $riser_x($net) [lindex $riser_span($net) 0] 0
}
net_label bottom metal3 $cap_xc $bottom_y 0
net_label top metal3 $top_x $top_y 0

select top cell
gds write $out/bootstrap.gds
puts "bootstrap: written to $out"
quit -noprompt
