# Preamplified StrongARM comparator, drawn with the kit's Magic device generators (make layout)

# Each row sends one kind of terminal down and the other up on metal2, to metal3 tracks in the
# channels between rows. A net that reaches several channels climbs a metal4 riser on the right.
# The tracks of each channel and the risers follow from the device lists below.

set out build/layout
file mkdir $out

drc off
load comparator -force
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

set pins {}
proc pin {channel side net x y} { lappend ::pins [list $channel $side $net $x $y] }

# Devices of a row are name, type, finger width, length, fingers, source, drain, gate. A resistor
# is name, type, width, length, segments, lower end, upper end, and "-".
proc mos {name type x y w l nf} {
    return [place $name sky130_fd_pr__$type $x $y w $w l $l nf $nf m 1 guard 0 \
                topc 1 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 0]
}
proc resistor {name type x y w l nx} {
    set extra [expr {$nx > 1 ? "snake 1" : ""}]
    return [place $name sky130_fd_pr__$type $x $y w $w l $l m 1 nx $nx guard 0 {*}$extra]
}

# The strips alternate source and drain from the left. In a row drawn with gates down, the gate
# strap sits on the bottom poly contacts and the strips leave upwards.
proc mos_pins {name l nf source drain gate row gates_down} {
    lassign $::device($name) x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.29}]
    set strips [expr {$gates_down ? $row + 1 : $row}]
    set strip_side [expr {$gates_down ? "low" : "high"}]
    set gate_channel [expr {$gates_down ? $row : $row + 1}]
    set gate_side [expr {$gates_down ? "high" : "low"}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        strip_to_m2 $x $yc
        pin $strips $strip_side [expr {$i % 2 ? $drain : $source}] $x $yc
    }
    set yg [expr {$gates_down ? $y1 + 0.165 : $y2 - 0.165}]
    set first [expr {$xc - ($nf - 1) / 2.0 * $pitch}]
    for {set j 0} {$j < $nf} {incr j} {
        square mcon [expr {$first + $j * $pitch}] $yg 0.085
    }
    rect metal1 [expr {$first - 0.2}] [expr {$yg - 0.145}] \
        [expr {$first + ($nf - 1) * $pitch + 0.2}] [expr {$yg + 0.145}]
    m1_to_m2 $xc $yg
    pin $gate_channel $gate_side $gate $xc $yg
}

# The lower end of a resistor leaves downwards, the upper end upwards.
proc resistor_pins {name w nx lower upper row} {
    lassign $::device($name) x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$nx == 1} {
        set yt [expr {$y2 - 1.2825}]
        set yb [expr {$y1 + 1.2825}]
        m1_to_m2 $xc $yt
        m1_to_m2 $xc $yb
        set xt $xc
        set xb $xc
    } else {
        set offset [expr {($nx - 1) / 2.0 * ($w + 0.48)}]
        set xt [expr {$xc + $offset}]
        set xb [expr {$xc - $offset}]
        set yt [expr {$y2 - 1.15}]
        set yb [expr {$y1 + 1.67}]
        strip_to_m2 $xt $yt
        strip_to_m2 $xb $yb
    }
    pin [expr {$row + 1}] low $upper $xt $yt
    pin $row high $lower $xb $yb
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
set pitch 1.2

# ---------------------------------------------------------------------------------------------
# Rows from the bottom: well kind (p for a tap ring on vssa, n for a well and ring), ring net,
# gates down, devices

set rows {
    p vssa 0 {
        rdummya res_high_po_1p41 1.41 68.5 1   vssa vssa -
        rtaila1 res_high_po_1p41 1.41 68.5 1   dega1 dega0 -
        rtailb1 res_high_po_1p41 1.41 68.5 1   degb1 degb0 -
        rtailb2 res_high_po_1p41 1.41 68.5 1   degb1 degb2 -
        rtaila2 res_high_po_1p41 1.41 68.5 1   dega1 dega2 -
        rtaila3 res_high_po_1p41 1.41 68.5 1   dega3 dega2 -
        rtailb3 res_high_po_1p41 1.41 68.5 1   degb3 degb2 -
        rtailb4 res_high_po_1p41 1.41 68.5 1   degb3 degb4 -
        rtaila4 res_high_po_1p41 1.41 68.5 1   dega3 dega4 -
        rtaila5 res_high_po_1p41 1.41 68.5 1   vssa dega4 -
        rtailb5 res_high_po_1p41 1.41 68.5 1   vssa degb4 -
        rdummyb res_high_po_1p41 1.41 68.5 1   vssa vssa -
    }
    p vssa 0 {
        rloadp res_high_po_0p35 0.35 76.7 5    vdda pp -
        rloadn res_high_po_0p35 0.35 76.7 5    vdda pn -
    }
    p vssa 0 {
        mdummy1 nfet_01v8 5 4 1     vssa vssa vssa
        mtaila nfet_01v8 5 4 1      dega0 taila bias
        mtailb nfet_01v8 5 4 1      degb0 tailb bias
        mdummy2 nfet_01v8 5 4 1     vssa vssa vssa
    }
    p vssa 1 {
        mdummy3 nfet_01v8 5.5 2 1   vssa vssa vssa
        minp1 nfet_01v8 5.5 2 1     taila cn inp
        minn1 nfet_01v8 5.5 2 1     taila cp inn
        mrefp1 nfet_01v8 5.5 2 1    tailb cp refp
        mrefn1 nfet_01v8 5.5 2 1    tailb cn refn
        mrefn2 nfet_01v8 5.5 2 1    tailb cn refn
        mrefp2 nfet_01v8 5.5 2 1    tailb cp refp
        minn2 nfet_01v8 5.5 2 1     taila cp inn
        minp2 nfet_01v8 5.5 2 1     taila cn inp
        mdummy4 nfet_01v8 5.5 2 1   vssa vssa vssa
    }
    p vssa 0 {
        mcasp nfet_01v8 4 0.5 1         cp pp vcasc
        mclampp nfet_01v8_lvt 1 1 1     pn pp pp
        mclampn nfet_01v8_lvt 1 1 1     pp pn pn
        mcasn nfet_01v8 4 0.5 1         cn pn vcasc
    }
    p vssa 1 {
        mlatchinp nfet_01v8 3 0.5 1     ltail dp pp
        mtail nfet_01v8 0.5 1 1         vssa ltail clk
        mlatchinn nfet_01v8 3 0.5 1     ltail dn pn
    }
    p vssa 0 {
        mlatchnp nfet_01v8 1 0.5 1      dp op on
        mlatchnn nfet_01v8 1 0.5 1      dn on op
    }
    n vdda 0 {
        mresetdp pfet_01v8 1 0.15 1     vdda dp clk
        mresetop pfet_01v8 1 0.15 1     vdda op clk
        mlatchpp pfet_01v8 1 0.5 1      vdda op on
        mlatchpn pfet_01v8 1 0.5 1      vdda on op
        mreseton pfet_01v8 1 0.15 1     vdda on clk
        mresetdn pfet_01v8 1 0.15 1     vdda dn clk
    }
    p vssa 0 {
        mbuf1np nfet_01v8 1 0.15 1      vssa opi op
        mbuf2np nfet_01v8 1 0.15 1      vssa setb opi
        mnandqb nfet_01v8 1 0.15 1      vssa qstack qb
        mnandqa nfet_01v8 1 0.15 1      qstack q setb
        mnandqba nfet_01v8 1 0.15 1     qbstack qb resetb
        mnandqbb nfet_01v8 1 0.15 1     vssa qbstack q
        mbuf2nn nfet_01v8 1 0.15 1      vssa resetb oni
        mbuf1nn nfet_01v8 1 0.15 1      vssa oni on
    }
    n vdda 0 {
        mbuf1pp pfet_01v8 0.42 1 1      vdda opi op
        mbuf2pp pfet_01v8 2 0.15 1      vdda setb opi
        mnandqpa pfet_01v8 1 0.15 1     vdda q setb
        mnandqpb pfet_01v8 1 0.15 1     vdda q qb
        mnandqbpb pfet_01v8 1 0.15 1    vdda qb q
        mnandqbpa pfet_01v8 1 0.15 1    vdda qb resetb
        mbuf2pn pfet_01v8 2 0.15 1      vdda resetb oni
        mbuf1pn pfet_01v8 0.42 1 1      vdda oni on
    }
}

# Tracks of each channel side, in the order in which their nets first appear
array set tracks {}
set row 0
foreach {kind net gates_down devices} $rows {
    set strips [expr {$gates_down ? $row + 1 : $row}]
    set strip_side [expr {$gates_down ? "low" : "high"}]
    set gate_channel [expr {$gates_down ? $row : $row + 1}]
    set gate_side [expr {$gates_down ? "high" : "low"}]
    set entries [list $strips,$strip_side $net]
    foreach {name type w l nf source drain gate} $devices {
        if {$gate eq "-"} {
            lappend entries $row,high $source [expr {$row + 1}],low $drain
        } else {
            lappend entries $strips,$strip_side $source $strips,$strip_side $drain \
                $gate_channel,$gate_side $gate
        }
    }
    foreach {key track} $entries {
        if {![info exists tracks($key)]} { set tracks($key) {} }
        if {[lsearch -exact $tracks($key) $track] < 0} { lappend tracks($key) $track }
    }
    incr row
}
set row_count $row
for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach side {low high} {
        if {![info exists tracks($channel,$side)]} { set tracks($channel,$side) {} }
    }
}

# Each channel side is ordered so that the differential pairs nest about one line (op dp dn on),
# which gives every net the mirror image of its partner's neighbours, and a vssa shield track
# closes the nest on either side.
set pairs {pp pn cp cn dp dn op on opi oni setb resetb q qb}
set quiet {vssa vdda bias vcasc}
proc nest {names} {
    set positive {}
    set negative {}
    set calm {}
    set loud {}
    foreach {first second} $::pairs {
        if {[lsearch -exact $names $first] >= 0 && [lsearch -exact $names $second] >= 0} {
            lappend positive $first
            set negative [linsert $negative 0 $second]
        }
    }
    foreach net $names {
        if {[lsearch -exact $positive $net] >= 0 || [lsearch -exact $negative $net] >= 0} continue
        if {[lsearch -exact $::quiet $net] >= 0} { lappend calm $net } else { lappend loud $net }
    }
    if {$positive eq ""} { return [concat $loud $calm] }
    return [concat $loud $calm shield_a $positive $negative shield_b]
}
foreach key [array names tracks] { set tracks($key) [nest $tracks($key)] }

proc channel_height {channel} {
    set count [expr {[llength $::tracks($channel,low)] + [llength $::tracks($channel,high)]}]
    return [expr {2.0 + $count * $::pitch + 1.0}]
}

# ---------------------------------------------------------------------------------------------
# Rows

set channel_top(0) 0.0
set channel_bottom(0) [expr {-[channel_height 0]}]
set right 0
set inputs {}
set row 0
foreach {kind net gates_down devices} $rows {
    set bottom $channel_top($row)
    set y [expr {$bottom + 0.41 + $margin}]
    set x [expr {$margin + 0.41}]
    set top $y
    foreach {name type w l nf source drain gate} $devices {
        if {$gate eq "-"} {
            lassign [resistor $name $type $x $y $w $l $nf] x1 y1 x2 y2
            set x [expr {$x2 + 1.2}]
        } else {
            lassign [mos $name $type $x $y $w $l $nf] x1 y1 x2 y2
            set x [expr {$x2 + $gap}]
        }
        set top [expr {max($top, $y2)}]
        if {[regexp {^m(inp|inn|refp|refn|dummy3|dummy4)} $name -> unit]} {
            set letter [dict get {inp A inn B refp C refn D dummy3 X dummy4 X} $unit]
            lappend ::inputs [list $letter [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    foreach {name type w l nf source drain gate} $devices {
        if {$gate eq "-"} {
            resistor_pins $name $w $nf $source $drain $row
        } else {
            mos_pins $name $l $nf $source $drain $gate $row $gates_down
        }
    }
    set top [expr {$top + $margin + 0.41}]
    set row_right [expr {$x - $gap + $margin + 0.41}]
    set right [expr {max($right, $row_right)}]
    if {$kind eq "n"} {
        rect nwell -0.4 [expr {$bottom - 0.4}] [expr {$row_right + 0.4}] [expr {$top + 0.4}]
    }
    ring $kind 0.0 $bottom $row_right $top
    set x 1.5
    if {$gates_down} {
        set yt [expr {$top - 0.205}]
        strip_to_m2 $x $yt
        pin [expr {$row + 1}] low $net $x $yt
    } else {
        set yt [expr {$bottom + 0.205}]
        strip_to_m2 $x $yt
        pin $row high $net $x $yt
    }
    set row_top($row) $top
    incr row
    set channel_bottom($row) $top
    set channel_top($row) [expr {$top + [channel_height $row]}]
}

# ---------------------------------------------------------------------------------------------
# Tracks, jogs and risers

proc track_y {channel side net} {
    set position [lsearch -exact $::tracks($channel,$side) $net]
    if {$position < 0} { error "net $net has no $side track in channel $channel" }
    if {$side eq "low"} {
        return [expr {$::channel_bottom($channel) + 1.5 + $position * $::pitch}]
    }
    return [expr {$::channel_top($channel) - 1.5 - $position * $::pitch}]
}

# A net on more than one channel gets a riser
array set channels_of {}
foreach entry $pins {
    lassign $entry channel side net x y
    if {![info exists channels_of($net)]} { set channels_of($net) {} }
    if {[lsearch -exact $channels_of($net) $channel] < 0} { lappend channels_of($net) $channel }
}
set risers {}
foreach net [lsort [array names channels_of]] {
    if {[llength $channels_of($net)] > 1} { lappend risers $net }
}
set risers [nest $risers]
set risers [lsearch -all -inline -not -regexp $risers {^shield_}]
set index 0
foreach net $risers {
    set riser_x($net) [expr {$right + 2.0 + 1.5 * $index}]
    incr index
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

# Capacitors left of the rows: Cpp and Cpn beside the cascodes, Cop and Con beside the cross-coupled
# pair. The metal3 bottom plates drop to the vssa track below the row, the top plates climb on metal4
# to their net's track above it.
foreach {cap_row name net size} {4 cpn pn 4.4 4 cpp pp 4.4 6 con on 3 6 cop op 3} {
    if {![info exists cap_left($cap_row)]} { set cap_left($cap_row) [expr {$jog_x - 8.0}] }
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 $cap_left($cap_row) \
                 [expr {$channel_top($cap_row) + 1.0}] w $size l $size m 1] cx1 cy1 cx2 cy2
    set vssa_y [track_y $cap_row high vssa]
    set net_y [track_y [expr {$cap_row + 1}] low $net]
    set cxc [expr {($cx1 + $cx2) / 2.0}]
    set top_x [expr {$cx1 + 2.0}]
    rect metal3 [expr {$cxc - 0.5}] $vssa_y [expr {$cxc + 0.5}] [expr {$cy1 + 1.0}]
    lset reach($cap_row,high,vssa) 0 [expr {min([lindex $reach($cap_row,high,vssa) 0], $cxc)}]
    rect metal4 [expr {$top_x - 0.3}] [expr {$cy2 - 2.0}] [expr {$top_x + 0.3}] $net_y
    m3_to_m4 $top_x $net_y
    set key [expr {$cap_row + 1}],low,$net
    lset reach($key) 0 [expr {min([lindex $reach($key) 0], $top_x)}]
    set cap_left($cap_row) [expr {$cx2 + 2.0}]
}

# The two nets of a differential pair get tracks of equal span, each running on past the other's
# riser or jog where it must, so that their loads match.
foreach {first second} {pp pn cp cn dp dn op on opi oni setb resetb q qb} {
    foreach key [array names reach *,$first] {
        lassign [split $key ,] channel side net
        set other $channel,$side,$second
        if {![info exists reach($other)]} continue
        set low [expr {min([lindex $reach($key) 0], [lindex $reach($other) 0])}]
        set high [expr {max([lindex $reach($key) 1], [lindex $reach($other) 1])}]
        foreach net [list $first $second] {
            if {[info exists riser_x($net)]} { set high [expr {max($high, $riser_x($net))}] }
        }
        set reach($key) [list $low $high]
        set reach($other) [list $low $high]
    }
}

# Shields run the length of their channel side and end on the vssa riser.
foreach key [array names tracks] {
    if {[lsearch -exact $tracks($key) shield_a] < 0} continue
    set low 1e9
    foreach other [array names reach $key,*] { set low [expr {min($low, [lindex $reach($other) 0])}] }
    foreach shield {shield_a shield_b} { set reach($key,$shield) [list $low $riser_x(vssa)] }
}
set riser_x(shield_a) $riser_x(vssa)
set riser_x(shield_b) $riser_x(vssa)

array set riser_span {}
foreach key [array names reach] {
    lassign [split $key ,] channel side net
    lassign $reach($key) low high
    set high [expr {max($high, $low + 0.6)}]
    set ty [track_y $channel $side $net]
    if {[info exists riser_x($net)]} {
        set high [expr {max($high, $riser_x($net))}]
        m3_to_m4 $riser_x($net) $ty
        if {![info exists riser_span($net)]} { set riser_span($net) [list $ty $ty] }
        lassign $riser_span($net) bottom top
        set riser_span($net) [list [expr {min($bottom, $ty)}] [expr {max($top, $ty)}]]
    }
    set reach($key) [list $low $high]
    rect metal3 [expr {$low - 0.2}] [expr {$ty - 0.2}] [expr {$high + 0.2}] [expr {$ty + 0.2}]
}
foreach shield {shield_a shield_b} {
    lassign $riser_span($shield) bottom top
    lassign $riser_span(vssa) low high
    set riser_span(vssa) [list [expr {min($bottom, $low)}] [expr {max($top, $high)}]]
}
foreach net $risers {
    lassign $riser_span($net) bottom top
    rect metal4 [expr {$riser_x($net) - 0.3}] [expr {$bottom - 0.3}] \
        [expr {$riser_x($net) + 0.3}] [expr {$top + 0.3}]
}

# ---------------------------------------------------------------------------------------------
# Port labels on metal, and labels on the preamplifier outputs that the comparator bench probes

proc net_label {net port} {
    if {[info exists ::riser_x($net)]} {
        lassign $::riser_span($net) bottom top
        box values [um $::riser_x($net)] [um $top] [um $::riser_x($net)] [um $top]
        label $net c metal4
    } else {
        foreach key [lsort [array names ::reach]] {
            lassign [split $key ,] channel side name
            if {$name ne $net} continue
            set x [lindex $::reach($key) 1]
            set y [track_y $channel $side $net]
            box values [um $x] [um $y] [um $x] [um $y]
            label $net c metal3
            break
        }
    }
    if {$port} { port make }
}
foreach net {inp inn refp refn clk q qb bias vcasc vdda vssa} { net_label $net 1 }
foreach net {pp pn} { net_label $net 0 }

# Input unit order for the picture: A inp, B inn, C refp, D refn, X dummy
set order [open $out/comparator_inputs.txt w]
foreach entry $inputs { puts $order [join $entry] }
close $order

select top cell
gds write $out/comparator.gds
puts "comparator: written to $out"
quit -noprompt
