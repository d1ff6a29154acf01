# iref_core layout

source [file join [file dirname [info script]] rows.tcl]
begin_block iref_core

# PMOS unit array of lntc5 and the subtracter
set units5 {
    A {pl 4 8 VDD ps5a BIAS}
    B {pl 4 8 VDD ps5b PG5}
    C {pl 4 8 VDD sp3 BIAS}
    K {pl 4 8 VDD KICK BIAS}
    E {pl 4 8 VDD vbn5 BIAS}
    F {pl 4 8 VDD vbn3 BIAS}
    D {pl 4 8 VDD VDD VDD}
}

# lntc4 mirror pair and cascodes
set pair4 {
    A {pl 16 6 VDD ps4a PD4}
    B {pl 16 6 VDD ps4b PG4}
    D {pl 16 6 VDD VDD VDD}
}
set cascode4 {
    A {pl 16 2 ps4a PD4 vbp4}
    B {pl 16 2 ps4b NG4 vbp4}
    D {pl 16 2 VDD VDD VDD}
}
set cascode5 {
    A {pl 4 2 ps5a BIAS vcp5}
    B {pl 4 2 ps5b NG5 vcp5}
    D {pl 4 2 VDD VDD VDD}
}

# NG diode units of lntc4 with the subtracter's I1 copies and M9
set ng4 {
    A {n 2.3 8.96 VSS NG4 NG4}
    B {n 2.3 8.96 VSS sn3 NG4}
    C {n 2.3 8.96 VSS vbp4 NG4}
    D {n 2.3 8.96 VSS VSS VSS}
}

# lntc5 diode stack, two fingers each
set stack5 {
    A {nl 9.85 10 x5 NG5 NG5}
    B {nl 9.85 10 VSS x5 x5}
    D {nl 9.85 10 VSS VSS VSS}
}

# Trim lntc5 M3 to its schematic width of 0.835 um
# The generator rounds widths up to 0.01 um, and 0.84 um sets I2 0.3% high and
# moves the temperature row by 0.3 point.
set driver5 [device_cell nl 0.84 20]
load $driver5
box -10um -0.575um 10um -0.57um
erase nmoslvt
paint poly
box -10.29um -0.575um 10.29um -0.57um
erase ndiff
load iref_core

# lntc4 driver M2 at the centre of the NG array, centred on the units' height
# It stays one device, because fingers of a narrower width fall in another
# model bin and move I1.
set driver4 {nl 8.24 14 VSS dn4 NG4 driver4}

# lntc5 driver M3 in the middle of its stack, centred on the stack's height
set driver5 {nl 0.84 20 VSS dn5 NG5 driver5 4.505}

# Place the small NMOS of all three leaves and the lntc4 decoupling in one row
channel c0 "" {} VSS psubdiff n1 {dn4 PD4 NG4 KICK yn4 vbn4 sn3 IDIFF yn3 vbn3 vbp3 dn5 BIAS vbn5 yb5 vcp5 s5 vbp4}
row n1 {
    {nl 4 2 dn4 PD4 vbn4} {nl 4 2 dn4 PD4 vbn4}
    {nl 0.42 1 NG4 KICK KICK}
    {nl 0.8 2 yn4 vbn4 vbn4} {nl 2.5 4 VSS yn4 yn4}
    {nl 8 2 sn3 IDIFF vbn3}
    {nl 1 4 yn3 vbn3 vbn3} {nl 2.5 4 VSS yn3 yn3} {nl 2.5 4 VSS vbp3 yn3}
    {nl 4 2 dn5 BIAS vbn5} {nl 4 2 dn5 BIAS vbn5}
    {nl 0.5 4 yb5 vbn5 vbn5} {nl 0.5 4 VSS yb5 yb5} {nl 0.5 4 VSS vcp5 yb5}
    {nl 1 1 VSS s5 NG5}
    1.0
    {n 0.42 1 VSS KICK vbn4} {n 0.42 1 VSS BIAS s5}
    {n 2.3 8.96 VSS vbp4 NG4}
    {n 9 10 VSS VSS NG4} {n 9 10 VSS VSS NG4} {n 9 10 VSS VSS NG4}
}
drop n1

# Place the lntc5 diode stack
channel c1 n1 {NG4 vbn4 KICK yn4 vbn3 yn3 NG5 vbn5 yb5 s5} VSS psubdiff n2 {x5 NG5 dn5}
row n2 [concat [pattern $stack5 DAB stack5] [list $driver5] [pattern $stack5 BAD stack5]]
drop n2

# Place the NG array in three rows, with the driver in the middle one
# The units of the middle row are lifted to the driver's centre line, and the
# channels on either side hold the same number of tracks, so the three rows
# stay evenly spaced. The lvt driver stands 0.6 um clear of the regular units
# for the implant edge.
set lifted {}
foreach unit [pattern $ng4 DBAB ng4] {
    lappend lifted [concat [lrange [concat $unit {{}}] 0 6] 2.97]
}
channel c2 n2 {NG5 x5 NG4} VSS psubdiff n3 {NG4 sn3}
row n3 [concat 3.12 [pattern $ng4 DABABABAD ng4]]
drop n3
channel c3 n3 {NG4} VSS psubdiff n4 {NG4 sn3 dn4}
row n4 [concat $lifted 0.6 [list $driver4] 0.6 [lreverse $lifted]]
drop n4
channel c4 n4 {NG4} VSS psubdiff n5 {NG4 sn3 dn4}
row n5 [concat 3.12 [pattern $ng4 DABABABAD ng4]]
drop n5

# Place the lntc4 mirror pair and cascodes above the well edge
# The pair's tracks, NG4 among them, stay out of the well. The well is tapped
# under the pair through its VDD source stubs instead.
channel c5 n5 {NG4} VSS psubdiff p1 {NG4 PD4 ps4b ps4a VDD}
set y [expr {$y + 1.5}]
set well_bottom [expr {$y - 1.6}]
row p1 [concat [pattern $pair4 DABBAABBAD pair4] 1.0 [pattern $cascode4 DABBAD cascode4]]
drop p1
tie_well p1

# Place the lntc5 decoupling and the small PMOS
# The two PMOS on NG5 stand at the right edge, next to its column, so that NG5
# crosses the well only in short stubs.
channel c6 p1 {PD4 PG4 vbp4} VDD nsubdiff p2 {s5 sp3 IDIFF vbp4 vbn4 vcp5 vbp3}
row p2 {
    {p 10 13 VDD VDD BIAS} {p 10 13 VDD VDD BIAS} {p 10 13 VDD VDD BIAS} {p 10 13 VDD VDD BIAS}
    1.0
    {pl 8.8 2 sp3 IDIFF vbp3}
    {pl 0.42 3.8 VDD vbp4 vbp4} {pl 0.42 3.8 VDD vbn4 vbp4}
    {pl 0.42 6.5 VDD vcp5 vcp5} {pl 0.42 6.5 VDD vbp3 vbp3}
    13.34
    {p 0.42 8 VDD s5 NG5}
}
drop p2

# Place the PMOS unit array in five rows, with the lntc5 cascodes beside the first
channel c7 p2 {BIAS NG5 vbp3 vbp4 vcp5} VDD nsubdiff p3 {ps5a ps5b sp3 KICK BIAS NG5}
row p3 [concat [pattern $units5 DKCBACBAD units5] 7.04 [pattern $cascode5 DABBAD cascode5]]
drop p3
channel c8 p3 {BIAS PG5 vcp5} VDD nsubdiff p4 {ps5a ps5b sp3 vbn3}
row p4 [pattern $units5 DCABFCABD units5]
drop p4
channel c9 p4 {BIAS PG5} VDD nsubdiff p5 {ps5a ps5b sp3}
row p5 [pattern $units5 DABCCCBAD units5]
drop p5
channel c10 p5 {BIAS PG5} VDD nsubdiff p6 {ps5a ps5b sp3 vbn5}
row p6 [pattern $units5 DBACEBACD units5]
drop p6
channel c11 p6 {BIAS PG5} VDD nsubdiff p7 {ps5a ps5b sp3 KICK}
row p7 [pattern $units5 DABCABCKD units5]
drop p7
channel c12 p7 {BIAS PG5} VDD nsubdiff "" {}

# Assign the metal3 columns at each edge
columns {VSS VDD BIAS PG5 PD4 PG4 KICK dn4 dn5 vbn5 s5 vcp5 yb5} \
    {IDIFF shield NG4 NG5 sn3 vbn4 yn4 x5 vbp4 vbn3 yn3 vbp3 ps5a ps5b sp3}
draw_rails
draw_tracks

# Shield IDIFF from NG4 with a VSS column tied to every VSS rail
set x [dict get $column shield]
set ys [concat $climbs(IDIFF) $climbs(NG4)]
foreach rail $rails {
    lassign $rail channel net tap bottom
    if {$net eq "VSS"} {
        set level $tracks($channel,rail,VSS)
        set reach [rail_joint $x $level]
        rect metal1 $width [expr {$bottom + 0.48}] $reach [expr {$bottom + 0.77}]
        rect metal2 [expr {$x - 0.2}] [expr {$level - 0.15}] $reach [expr {$level + 0.15}]
        lappend ys $level
    }
}
rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.6}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]

# Cover the PMOS rows and their ring with one n-well
rect nwell -1.7 $well_bottom [expr {$width + 1.7}] [expr {$y + 1.0}]

# Label the ports and the probed nets
label_columns {VDD VSS IDIFF BIAS PG5 PD4 PG4 NG4 NG5 KICK} {VDD VSS IDIFF BIAS PG5 PD4 PG4}

# Save the core and its device cells
centroids {{driver4 ng4:A} {driver5 stack5:A} {driver5 stack5:B} {stack5:A stack5:B} {ng4:A ng4:B} {pair4:A pair4:B} {cascode4:A cascode4:B} {cascode5:A cascode5:B}}
finish_block
quit -noprompt
