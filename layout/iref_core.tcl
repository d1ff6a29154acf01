# iref_core layout

set kinds {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}
set pitch 0.6
set gap 0.6
set y 0.0
set width 0.0
set rails {}
array set tracks {}
array set stubs {}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Make one kit device, once for each size
proc device_cell {kind w l} {
    global kinds cells
    if {![info exists cells($kind/$w/$l)]} {
        set cells($kind/$w/$l) [magic::gencell_makecell sky130::[dict get $kinds $kind] \
            w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1]
    }
    return $cells($kind/$w/$l)
}

# Expand a pattern of unit letters into devices
proc pattern {units letters} {
    set devices {}
    foreach letter [split $letters ""] {
        lappend devices [dict get $units $letter]
    }
    return $devices
}

# Place one row with its diffusion bottoms at y, left to right
# An item is a device {kind w l left right gate} or a number, which is extra
# space. Every gate is contacted on top only, so the gate stubs rise in metal1
# and the source and drain stubs fall.
proc row {name items} {
    global y width gap stubs base
    set x 0.0
    set tallest 0.0
    foreach item $items {
        if {[llength $item] == 1} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item kind w l left right gate
        # The generator's origin lies 0.155 um (NMOS) or 0.18 um (PMOS) above
        # the middle of the diffusion, and it moves the box, so the cell is
        # made before the box is set.
        set offset [expr {[string index $kind 0] eq "p" ? 0.18 : 0.155}]
        set centre [expr {$x + 0.29 + $l / 2.0}]
        set cell [device_cell $kind $w $l]
        box [um $centre] [um [expr {$y + $w / 2.0 + $offset}]] [um $centre] [um [expr {$y + $w / 2.0 + $offset}]]
        getcell $cell child 0 0
        lappend stubs($name,down) [list $left [expr {$centre - $l / 2.0 - 0.145}] [expr {$y + 0.1}]]
        lappend stubs($name,down) [list $right [expr {$centre + $l / 2.0 + 0.145}] [expr {$y + 0.1}]]
        lappend stubs($name,up) [list $gate $centre [expr {$y + $w + 0.3}]]
        set x [expr {$x + $l + 0.58 + $gap}]
        set tallest [expr {max($tallest, $w)}]
    }
    set width [expr {max($width, $x - $gap)}]
    set base($name) $y
    puts [format "row %s at y %.2f, %d devices" $name $y [llength [lsearch -all -regexp $items {^\S+ }]]]
    set y [expr {$y + $tallest + 0.6}]
}

# Open a channel: gate tracks of the row below, the tap rail, source and drain
# tracks of the row above
# Stubs from above stop above the rail and stubs from below stop under it, so
# they never cross in metal1. A net that leaves its channel climbs on metal3
# in a column at the left or right edge.
proc channel {name below gates rail tap above drains} {
    global y pitch tracks rails stubs
    set y [expr {$y + 0.3}]
    foreach net $gates {
        set y [expr {$y + $pitch / 2.0}]
        set tracks($name,up,$net) $y
        set y [expr {$y + $pitch / 2.0}]
    }
    set y [expr {$y + 0.2}]
    lappend rails [list $name $rail $tap $y]
    set tracks($name,rail,$rail) [expr {$y + 0.625}]
    set y [expr {$y + 1.0}]
    foreach net $drains {
        set y [expr {$y + $pitch / 2.0}]
        set tracks($name,down,$net) $y
        set y [expr {$y + $pitch / 2.0}]
    }
    set y [expr {$y + 0.4}]
    if {$below ne ""} {
        foreach stub $stubs($below,up) {
            connect $name $rail {*}$stub up
        }
    }
    if {$above ne ""} {
        set stubs($above,channel) [list $name $rail]
    }
}

# Run one stub to its track, with a via unless the track is the rail
proc connect {channel rail net x from direction} {
    global tracks spans
    if {$net eq $rail} {
        rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $tracks($channel,rail,$net)
        return
    }
    if {![info exists tracks($channel,$direction,$net)]} {
        error "no track for $net in $channel"
    }
    set to $tracks($channel,$direction,$net)
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $to
    rect metal1 [expr {$x - 0.13}] [expr {$to - 0.16}] [expr {$x + 0.13}] [expr {$to + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$to - 0.13}] [expr {$x + 0.13}] [expr {$to + 0.13}]
    lappend spans($channel,$direction,$net) $x
}

# Tap the well under a PMOS row on li, through its VDD source stubs
proc tie_well {name} {
    global base stubs width
    set bottom [expr {$base($name) - 1.3}]
    rect nsubdiff -0.3 $bottom [expr {$width + 0.3}] [expr {$bottom + 0.45}]
    rect nsubdiffcont -0.16 [expr {$bottom + 0.14}] [expr {$width + 0.16}] [expr {$bottom + 0.31}]
    rect locali -0.3 $bottom [expr {$width + 0.3}] [expr {$bottom + 0.8}]
    foreach stub $stubs($name,down) {
        lassign $stub net x
        if {$net eq "VDD"} {
            rect viali [expr {$x - 0.085}] [expr {$bottom + 0.54}] [expr {$x + 0.085}] [expr {$bottom + 0.71}]
        }
    }
}

# Drop the source and drain stubs of a row into the channel below it
proc drop {name} {
    global stubs
    lassign $stubs($name,channel) channel rail
    foreach stub $stubs($name,down) {
        connect $channel $rail {*}$stub down
    }
}

load iref_core
drc off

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

# Place the small NMOS of all three leaves in one row
channel c0 "" {} VSS psubdiff n1 {dn4 PD4 NG4 KICK yn4 vbn4 sn3 IDIFF yn3 vbn3 vbp3 dn5 BIAS vbn5 yb5 vcp5 s5}
row n1 {
    {nl 8.24 14 VSS dn4 NG4}
    {nl 4 2 dn4 PD4 vbn4} {nl 4 2 dn4 PD4 vbn4}
    {nl 0.42 1 NG4 KICK KICK}
    {nl 0.8 2 yn4 vbn4 vbn4} {nl 2.5 4 VSS yn4 yn4}
    {nl 8 2 sn3 IDIFF vbn3}
    {nl 1 4 yn3 vbn3 vbn3} {nl 2.5 4 VSS yn3 yn3} {nl 2.5 4 VSS vbp3 yn3}
    {nl 0.84 20 VSS dn5 NG5}
    {nl 4 2 dn5 BIAS vbn5} {nl 4 2 dn5 BIAS vbn5}
    {nl 0.5 4 yb5 vbn5 vbn5} {nl 0.5 4 VSS yb5 yb5} {nl 0.5 4 VSS vcp5 yb5}
    {nl 1 1 VSS s5 NG5}
    1.0
    {n 0.42 1 VSS KICK vbn4} {n 0.42 1 VSS BIAS s5}
}
drop n1

# Place the lntc5 diode stack and lntc4 decoupling
channel c1 n1 {NG4 vbn4 KICK yn4 vbn3 yn3 NG5 vbn5 yb5 s5} VSS psubdiff n2 {x5 NG5}
row n2 [concat [pattern $stack5 DABBAD] 1.0 {
    {n 9 10 VSS VSS NG4} {n 9 10 VSS VSS NG4} {n 9 10 VSS VSS NG4}
}]
drop n2

# Place the NG array in three rows
channel c2 n2 {NG5 x5 NG4} VSS psubdiff n3 {NG4 sn3}
row n3 [pattern $ng4 DABABABAD]
drop n3
channel c3 n3 {NG4} VSS psubdiff n4 {NG4 sn3 vbp4}
row n4 [pattern $ng4 DBABCBABD]
drop n4
channel c4 n4 {NG4} VSS psubdiff n5 {NG4 sn3}
row n5 [pattern $ng4 DABABABAD]
drop n5

# Place the lntc4 mirror pair and cascodes above the well edge
# The pair's tracks, NG4 among them, stay out of the well. The well is tapped
# under the pair through its VDD source stubs instead.
channel c5 n5 {NG4} VSS psubdiff p1 {NG4 PD4 ps4b ps4a VDD}
set y [expr {$y + 1.5}]
set well_bottom [expr {$y - 1.6}]
row p1 [concat [pattern $pair4 DABBAABBAD] 1.0 [pattern $cascode4 DABBAD]]
drop p1
tie_well p1

# Place the lntc5 decoupling and the small PMOS
channel c6 p1 {PD4 PG4 vbp4} VDD nsubdiff p2 {s5 sp3 IDIFF vbp4 vbn4 vcp5 vbp3}
row p2 {
    {p 10 13 VDD VDD BIAS} {p 10 13 VDD VDD BIAS} {p 10 13 VDD VDD BIAS} {p 10 13 VDD VDD BIAS}
    {p 0.42 8 VDD s5 NG5}
    1.0
    {pl 8.8 2 sp3 IDIFF vbp3}
    {pl 0.42 3.8 VDD vbp4 vbp4} {pl 0.42 3.8 VDD vbn4 vbp4}
    {pl 0.42 6.5 VDD vcp5 vcp5} {pl 0.42 6.5 VDD vbp3 vbp3}
}
drop p2

# Place the PMOS unit array in five rows, with the lntc5 cascodes beside the first
channel c7 p2 {BIAS NG5 vbp3 vbp4 vcp5} VDD nsubdiff p3 {ps5a ps5b sp3 KICK BIAS NG5}
row p3 [concat [pattern $units5 DKCBACBAD] 1.0 [pattern $cascode5 DABBAD]]
drop p3
channel c8 p3 {BIAS PG5 vcp5} VDD nsubdiff p4 {ps5a ps5b sp3 vbn3}
row p4 [pattern $units5 DCABFCABD]
drop p4
channel c9 p4 {BIAS PG5} VDD nsubdiff p5 {ps5a ps5b sp3}
row p5 [pattern $units5 DABCCCBAD]
drop p5
channel c10 p5 {BIAS PG5} VDD nsubdiff p6 {ps5a ps5b sp3 vbn5}
row p6 [pattern $units5 DBACEBACD]
drop p6
channel c11 p6 {BIAS PG5} VDD nsubdiff p7 {ps5a ps5b sp3 KICK}
row p7 [pattern $units5 DABCABCKD]
drop p7
channel c12 p7 {BIAS PG5} VDD nsubdiff "" {}

# Assign the metal3 columns at each edge
set left {VSS VDD BIAS PG5 PD4 PG4 KICK NG5 vbn5 s5 vcp5 yb5}
set right {IDIFF NG4 sn3 vbn4 yn4 x5 vbp4 vbn3 yn3 vbp3 ps5a ps5b sp3}
set column {}
foreach net $left index [lsearch -all $left *] {
    dict set column $net [expr {-2.0 - 0.8 * $index}]
}
foreach net $right index [lsearch -all $right *] {
    dict set column $net [expr {$width + 2.0 + 0.8 * $index}]
}

# Draw the tap rails, each tied to its column
foreach rail $rails {
    lassign $rail channel net tap bottom
    rect $tap -0.3 $bottom [expr {$width + 0.3}] [expr {$bottom + 0.45}]
    rect [expr {$tap eq "psubdiff" ? "psubdiffcont" : "nsubdiffcont"}] -0.16 [expr {$bottom + 0.14}] [expr {$width + 0.16}] [expr {$bottom + 0.31}]
    rect locali -0.3 $bottom [expr {$width + 0.3}] [expr {$bottom + 0.8}]
    rect viali -0.16 [expr {$bottom + 0.54}] [expr {$width + 0.16}] [expr {$bottom + 0.71}]
    set x [dict get $column $net]
    rect metal1 [expr {$x - 1.0}] [expr {$bottom + 0.48}] [expr {$width + 0.3}] [expr {$bottom + 0.77}]
    lappend spans($channel,rail,$net) $x
}

# Draw the metal2 tracks and join them to their columns
foreach key [array names spans] {
    set net [lindex [split $key ,] 2]
    if {![dict exists $column $net] && [llength [array names spans *,$net]] > 1} {
        error "$net needs a column"
    }
}
foreach key [lsort [array names spans]] {
    lassign [split $key ,] channel side net
    set level $tracks($key)
    set xs $spans($key)
    if {[dict exists $column $net]} {
        set x [dict get $column $net]
        lappend xs $x
        lappend climbs($net) $level
        if {$side eq "rail"} {
            rect via1 [expr {$x - 0.85}] [expr {$level - 0.13}] [expr {$x - 0.59}] [expr {$level + 0.13}]
            lappend xs [expr {$x - 0.72}]
        }
        rect via2 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$level - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$level + 0.15}]
}
foreach net [array names climbs] {
    set x [dict get $column $net]
    set ys $climbs($net)
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.6}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
}

# Cover the PMOS rows with one n-well
rect nwell -1.0 $well_bottom [expr {$width + 1.0}] [expr {$y + 1.0}]

# Label the ports and the probed nets
foreach net {VDD VSS IDIFF BIAS PG5 PD4 PG4 NG4 NG5 KICK} {
    set x [dict get $column $net]
    set top [tcl::mathfunc::max {*}$climbs($net)]
    box [um [expr {$x - 0.2}]] [um [expr {$top - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$top + 0.2}]]
    label $net c metal3
    if {[lsearch -exact {NG4 NG5 KICK} $net] < 0} {
        port make
    }
}

# Save the core and its device cells
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "iref_core: %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
writeall force
quit -noprompt
