# Second integrator's capacitor bank with its switches, drawn with the kit's Magic device generators (make layout)

# The switches stand in two short rows at the array's lower edge, side p left of the centre line
# and side n its mirror on the right, with the Q4 shorts on the line. Each plate leaves its unit
# on a stub into the gap beside it and runs out of the array on a local track, down the array's
# own side to the switches. The phase lines run only below and above the switch rows.

set cell int2_bank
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

mirror_pairs {topp topn botp botn holdp_l holdn_l holdp_r holdn_r vgp vgn vop von}

# ---------------------------------------------------------------------------------------------
# Switch slots from the left, each with the net of its left contact. Side n mirrors side p, and
# every PMOS stands over the NMOS of its transmission gate, so their drops share the same tracks.

set slot_pitch 2.4
set nmos_slots {
    m5 vcm  m11 vcm  m3 vcmi  m10 vcmi  m1 vop  m8 vop  m4 vgp  m7 vgp  m25 vgp
    m26 vop
    m25b vgp  m19 holdn_l  m16 topn  m20 holdn_r  m13 botn  m22 holdn_l  m15 topn  m23 holdn_r  m17 botn
}
set pmos_slots {m6 0 vcm  m12 1 vcm  m2 4 vop  m9 5 vop  m27 9 vop  m21 13 holdn_r  m14 14 botn  m24 17 holdn_r  m18 18 botn}

# Channel heights of the contacts' nets between the rows, from the bottom. Each side's plates come
# in from its own edge, the outermost lowest, so no plate track crosses another plate's descent.
# The inputs' tracks lie 2.8 um above the DC tracks, and the Q4 shorts' jumpers cross the centre
# line above them, vgp's 1.2 um up and vgn's 2 um higher.
array set level {
    holdp_l 0 holdn_l 0 topp 1 topn 1 holdp_r 2 holdn_r 2 botp 3 botn 3 vop 4 von 4
    vcm 5 vcmi 6 vgp 7 vgn 7
}
set jumper(vgp) 8
set jumper(vgn) 9

# ---------------------------------------------------------------------------------------------
# Heights, from the phase channel below the NMOS row up to the array

set margin 1.6
set phase_nmos {vssa p4 p12e rst2 p12t p3}
set phase_pmos {vdda p4_b rst2_b p12t_b p3_b p12e_b}

nmos_row 2.88
set nmos_jog [expr {$nmos_top + 0.6}]
set channel_base [expr {$nmos_top + 1.7}]
foreach net [array names level] {
    set k $level($net)
    set track($net) [expr {$channel_base + 1.2 * $k + ($k >= 7 ? 1.6 : 0.0)}]
}
foreach net {vgp vgn} { set jump($net) [expr {$channel_base + 1.2 * 6 + 2.0 * ($jumper($net) - 6)}] }
set pmos_bottom [expr {$jump(vgn) + 2.0}]
set pmos_jog [expr {$pmos_bottom - 0.6}]
set pmos_edge [expr {$pmos_bottom + 0.41 + $margin + 5.0}]
set pmos_top [expr {$pmos_edge + $margin + 0.41}]
set y [expr {$pmos_top + 1.0}]
foreach net $phase_pmos { set bus($net) $y; set y [expr {$y + 1.0}] }

set unit_width 14.58
set unit_height 13.12
set unit_pitch [expr {$unit_width + 1.5}]
set row_gap 6.0
set row_pitch [expr {$unit_height + $row_gap}]

# ---------------------------------------------------------------------------------------------
# Array place and switch rows

set last_slot 18
source layout/switch_rows.tcl

# Contacts to the channel between the rows. An NMOS via stands 0.1 um outside its contact, so the
# neighbouring contact's drop clears it. The centre switches jog out to 0.9 um off the line,
# because their two vias would otherwise meet on it.
proc contact_drop {name side kind} {
    lassign $::contact($name,$side) net x y
    set shift [expr {$kind eq "n" ? ($side eq "left" ? -0.1 : 0.1) : 0.0}]
    if {$name in {m26 m27}} {
        set xj [expr {$::centre + ($side eq "left" ? -0.9 : 0.9)}]
        set yj [expr {$kind eq "n" ? $::nmos_jog : $::pmos_jog}]
        rect metal2 [expr {$x - 0.13}] [expr {min($y, $yj) - 0.13}] [expr {$x + 0.13}] [expr {max($y, $yj) + 0.13}]
        rect metal2 [expr {min($x, $xj) - 0.13}] [expr {$yj - 0.13}] [expr {max($x, $xj) + 0.13}] [expr {$yj + 0.13}]
        set x $xj
        set y $yj
        set shift 0.0
    }
    set targets [list $::track($net)]
    if {$name in {m25 m25b}} {
        set targets [list $::jump($net)]
        if {($name eq "m25" && $net eq "vgp") || ($name eq "m25b" && $net eq "vgn")} {
            lappend targets $::track($net)
        }
    }
    foreach ty $targets {
        set key [expr {$ty == $::track($net) ? "a_$net" : "j_$net"}]
        rect metal2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
        m2_to_m3 [expr {$x + $shift}] $ty
        junction $key $net metal3 $ty [expr {$x + $shift}]
    }
}
foreach {name left} $nmos_slots { contact_drop $name left n; contact_drop $name right n }
foreach {name index left} $pmos_slots { contact_drop $name left p; contact_drop $name right p }

# The DC nets reach across both sides
foreach net {vcm vcmi} {
    foreach x [list $row_left $row_right] { junction a_$net $net metal3 $track($net) $x }
}

# ---------------------------------------------------------------------------------------------
# Capacitor array. Bottom plates leave on a metal3 stub down into the gap below the unit, and top
# plates on a metal4 stub up into the gap above, each to a metal2 track of its own in that gap.
# Side p's stubs stand left of the unit's centre and side n's right of it.

proc unit_x {column} { expr {$::unit_pitch * $column} }
proc unit_y {row} { expr {$::array_bottom + $::row_pitch * $row} }
proc gap_y {below level} { expr {[unit_y $below] + $::unit_height + 1.5 + 1.0 * $level} }

# Track levels in each gap (numbered by the row below it), by net
array set gap_level {
    0,holdp_r 0  0,holdn_r 1
    1,botp 0  1,botn 0  1,holdp_l 1  1,holdn_l 2
    2,topp 0  2,topn 0  2,holdp_r 1  2,holdn_r 2  2,vssa 3
    3,holdp_l 0  3,holdn_l 1
}

# Plate descents beside the array, outermost first, and the dummies' vssa outside them
set descents {holdp_l topp holdp_r botp}
place_descents $descents

set side_p {topp botp holdp_l holdp_r}
set placement [open $out/${cell}_units.txt w]
for {set k 0} {$k < $rows} {incr k} {
    set index 0
    foreach name [lindex $array $k] {
        lassign [place_unit $placement $name $k $index 12.72] x1 y1
        lassign $plates($name) top bottom
        if {$name eq "d"} {
            rect metal4 [expr {$x1 + 12.6}] [expr {$y1 + 5.5}] [expr {$x1 + 14.2}] [expr {$y1 + 7.5}]
            incr index
            continue
        }
        set p [expr {$top in $side_p}]

        # Bottom plate down
        set xs [expr {$x1 + ($p ? 2.79 : 11.79)}]
        set gy [gap_y [expr {$k - 1}] $gap_level([expr {$k - 1}],$bottom)]
        rect metal3 [expr {$xs - 0.2}] [expr {$gy - 0.2}] [expr {$xs + 0.2}] [expr {$y1 + 0.2}]
        m2_to_m3 $xs $gy
        junction g[expr {$k - 1}]_$bottom $bottom metal2 $gy $xs

        # Top plate up
        set xs [expr {$x1 + ($p ? 5.29 : 9.29)}]
        set gy [gap_y $k $gap_level($k,$top)]
        rect metal4 [expr {$xs - 0.2}] [expr {$y1 + 12.5}] [expr {$xs + 0.2}] [expr {$gy + 0.2}]
        m3_to_m4 $xs $gy
        rect metal3 [expr {$xs - 0.22}] [expr {$gy - 0.2}] [expr {$xs + 0.8}] [expr {$gy + 0.2}]
        m2_to_m3 [expr {$xs + 0.6}] $gy
        junction g${k}_$top $top metal2 $gy [expr {$xs + 0.6}]
        incr index
    }
}
close $placement

# Dummy ring: neighbours joined on metal4 across the gaps
for {set k 0} {$k < $rows} {incr k} {
    for {set i 0} {$i < $columns} {incr i} {
        if {[lindex $array $k $i] ne "d"} continue
        set x1 [unit_x $i]
        set y1 [unit_y $k]
        if {$i + 1 < $columns && [lindex $array $k [expr {$i + 1}]] eq "d"} {
            rect metal4 [expr {$x1 + 14.2}] [expr {$y1 + 5.5}] [expr {$x1 + $unit_pitch + 0.6}] [expr {$y1 + 7.5}]
        }
        if {$k + 1 < $rows && [lindex $array [expr {$k + 1}] $i] eq "d"} {
            rect metal4 [expr {$x1 + 5.56}] [expr {$y1 + 12.5}] [expr {$x1 + 7.56}] [expr {$y1 + $row_pitch + 0.6}]
        }
    }
}

# The centre dummy joins the left column through the gap above it
set gy [gap_y 2 $gap_level(2,vssa)]
set xs [expr {[unit_x 2] + 7.29}]
rect metal4 [expr {$xs - 0.2}] [expr {[unit_y 2] + 12.5}] [expr {$xs + 0.2}] [expr {$gy + 0.2}]
foreach xs [list $xs [expr {[unit_x 0] + 6.56}]] {
    m3_to_m4 $xs $gy
    m2_to_m3 $xs $gy
    rect metal3 [expr {$xs - 0.3}] [expr {$gy - 0.22}] [expr {$xs + 0.3}] [expr {$gy + 0.22}]
    junction g2_vssa vssa metal2 $gy $xs
}

# Descents: each side's plate tracks leave the gaps at its own edge
set dummy_strap 6.5
source layout/descents.tcl

draw_tracks

# ---------------------------------------------------------------------------------------------
# Labels: the ports, and the inner nets that the benches probe

set ports {vgp vgn vop von p12e p12e_b p12t p12t_b p3 p3_b p4 p4_b rst2 rst2_b vcm vcmi vdda vssa}
set inner {topp topn botp botn holdp_l holdn_l holdp_r holdn_r}
label_nets $ports $inner

select top cell
gds write $out/$cell.gds
puts "$cell: written to $out"
quit -noprompt
