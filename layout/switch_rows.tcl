# The array's place and the switch rows of a capacitor array (int2_bank, adder), sourced where the
# array script has set its units, switch tables, slots and phase buses, and last_slot, the index of
# its rightmost slot

set array_bottom [expr {$y + 2.0}]
set columns [llength [lindex $array 0]]
set rows [llength $array]
set array_width [expr {($columns - 1) * $unit_pitch + $unit_width}]
set centre [expr {$array_width / 2.0}]

proc slot_x {index} { expr {$::centre + ($index - $::last_slot / 2.0) * $::slot_pitch} }

proc other_contact {name net} {
    foreach {type w l drain gate source} $::switch_table($name) break
    if {$net eq $drain} { return $source }
    if {$net eq $source} { return $drain }
    error "$name has no contact on $net"
}

foreach {name type w l drain gate source} [concat $nmos $pmos] {
    set switch_table($name) [list $type $w $l $drain $gate $source]
}

set index 0
foreach {name left} $nmos_slots {
    lassign $switch_table($name) type w l
    place_switch $name $type $w $l [slot_x $index] $nmos_edge $left [other_contact $name $left] \
        [lindex $switch_table($name) 4]
    incr index
}
foreach {name index left} $pmos_slots {
    lassign $switch_table($name) type w l
    place_switch $name $type $w $l [slot_x $index] $pmos_edge $left [other_contact $name $left] \
        [lindex $switch_table($name) 4]
}

set row_left [expr {[slot_x 0] - 1.6}]
set row_right [expr {[slot_x $last_slot] + 1.6}]
ring p $row_left $nmos_bottom $row_right $nmos_top
rect nwell [expr {$row_left - 0.4}] [expr {$pmos_bottom - 0.4}] [expr {$row_right + 0.4}] [expr {$pmos_top + 0.4}]
ring n $row_left $pmos_bottom $row_right $pmos_top

# Ring taps
set x [expr {$row_left + 1.0}]
li_to_m2 $x [expr {$nmos_bottom + 0.205}]
drop_to phase_vssa vssa $x [expr {$nmos_bottom + 0.205}] $bus(vssa)
li_to_m2 $x [expr {$pmos_top - 0.205}]
drop_to phase_vdda vdda $x [expr {$pmos_top - 0.205}] $bus(vdda)

# Gates to their phase lines
foreach {name left} $nmos_slots {
    lassign $contact($name,gate) net x y
    drop_to phase_$net $net $x $y $bus($net)
}
foreach {name index left} $pmos_slots {
    lassign $contact($name,gate) net x y
    drop_to phase_$net $net $x $y $bus($net)
}
foreach net [concat $phase_nmos $phase_pmos] {
    foreach x [list $row_left $row_right] { junction phase_$net $net metal3 $bus($net) $x }
}
