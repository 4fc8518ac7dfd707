# Descents of a capacitor array (int2_bank, adder): each plate net's gap tracks joined on a metal3
# line at the array's edge down to its track between the switch rows, and the dummies' vssa strap,
# dummy_strap above the lowest unit row, down the far left to the NMOS ring's tap line. Sourced
# where the array script has set descent, vssa_descent and dummy_strap.

foreach key [array names track_net -glob g*] {
    set net $track_net($key)
    if {![info exists descent($net)]} continue
    set x $descent($net)
    m2_to_m3 $x $track_y($key)
    junction $key $net metal2 $track_y($key) $x
    if {![info exists descent_top($net)] || $track_y($key) > $descent_top($net)} { set descent_top($net) $track_y($key) }
}
foreach net [array names descent] {
    set x $descent($net)
    rect metal3 [expr {$x - 0.2}] [expr {$track($net) - 0.2}] [expr {$x + 0.2}] [expr {$descent_top($net) + 0.2}]
    junction a_$net $net metal3 $track($net) $x
}

# The dummies' vssa down the far left to the NMOS ring's tap line
set y [expr {[unit_y 0] + $dummy_strap}]
rect metal4 [expr {$vssa_descent - 0.3}] [expr {$y - 1.0}] [expr {[unit_x 0] + 1.0}] [expr {$y + 1.0}]
m3_to_m4 $vssa_descent $y
rect metal3 [expr {$vssa_descent - 0.2}] [expr {$bus(vssa) - 0.2}] [expr {$vssa_descent + 0.2}] $y
junction phase_vssa vssa metal3 $bus(vssa) $vssa_descent
