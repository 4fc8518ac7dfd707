# Drawing procedures shared by the capacitor arrays (int1_bank, int2_bank, adder)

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

proc place {name type x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set bbox [box values]
    select clear
    set ::device($name) [lmap value $bbox {expr {$value / 200.0}}]
    return $::device($name)
}

proc pin {channel side net x y} { lappend ::pins [list $channel $side $net $x $y drop] }

proc want {channel side net} {
    if {![info exists ::tracks($channel,low)]} { set ::tracks($channel,low) {}; set ::tracks($channel,high) {} }
    if {[lsearch -exact $::tracks($channel,$side) $net] < 0} { lappend ::tracks($channel,$side) $net }
}

proc channel_height {channel} {
    set count [expr {[llength $::tracks($channel,low)] + [llength $::tracks($channel,high)]}]
    return [expr {2.0 + $count * $::pitch + 1.0}]
}

proc track_y {channel side net} {
    set position [lsearch -exact $::tracks($channel,$side) $net]
    if {$position < 0} { error "net $net has no $side track in channel $channel" }
    if {$side eq "high"} { incr position [llength $::tracks($channel,low)] }
    return [expr {$::channel_bottom($channel) + 1.5 + $position * $::pitch}]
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
