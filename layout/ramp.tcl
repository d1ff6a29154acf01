# ramp layout

source [file join [file dirname [info script]] rows.tcl]
begin_block ramp

# Paint one MIM unit with its lower left corner at x y, contacted on a strip
# The contact covers a 1 um strip at one edge, not the whole plate, because
# Magic adds the metal4 to metal3 overlap under the capm to RAMP as wiring. The
# bottom plate is left to the shared metal3 plane.
proc mim_unit {x y side edge} {
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    set low [expr {$edge eq "top" ? $y + $side - 1.2 : $y + 0.2}]
    rect mimcc [expr {$x + 0.2}] $low [expr {$x + $side - 0.2}] [expr {$low + 1.0}]
}

# Place the inverter and driver NMOS and the two halves of the reset switch
channel c0 "" {} VSS psubdiff n1 {RST_B GATE RAMP}
row n1 {
    {n 0.42 0.15 VSS RST_B RAMP_RST}
    {n 1 0.15 VSS GATE RST_B}
    {n 4 0.15 VSS RAMP GATE} {n 4 0.15 RAMP VSS GATE}
}
drop n1

# Place the inverter and driver PMOS above the well edge
channel c1 n1 {RAMP_RST RST_B GATE} VSS psubdiff p1 {RST_B GATE VDD}
set y [expr {$y + 1.5}]
set well_bottom [expr {$y - 1.6}]
row p1 {
    {p 1 0.15 VDD RST_B RAMP_RST}
    {p 2 0.15 VDD GATE RST_B}
}
drop p1
tie_well p1
channel c2 p1 {RAMP_RST RST_B} VDD nsubdiff "" {}

# Assign the metal3 columns, RAMP and VSS on the side of the capacitors
columns {VDD RAMP_RST RST_B GATE} {RAMP VSS}
draw_rails
draw_tracks
rect nwell -1.7 $well_bottom [expr {$width + 1.7}] [expr {$y + 1.0}]

# Lift RAMP to metal4 on its column
set ramp_x [dict get $column RAMP]
set ramp_y [expr {$tracks(c0,down,RAMP) + 0.35}]
rect via3 [expr {$ramp_x - 0.16}] [expr {$ramp_y - 0.16}] [expr {$ramp_x + 0.16}] [expr {$ramp_y + 0.16}]

# Paint the ten units in two rows of five over one VSS plane
# The rows are contacted on their facing edges, and the strap enters the lower
# row's strip.
set side 28.75
set space 1.2
set step [expr {$side + $space}]
set array_x [expr {[dict get $column VSS] + 5.0}]
set array_y [expr {$ramp_y - $side + 0.7}]
set array_w [expr {5 * $side + 4 * $space}]
set array_h [expr {2 * $side + $space}]
for {set c 0} {$c < 5} {incr c} {
    mim_unit [expr {$array_x + $c * $step}] $array_y $side top
    mim_unit [expr {$array_x + $c * $step}] [expr {$array_y + $step}] $side bottom
}

# Join the top plates on metal4 strips and bridges
set strip_low [expr {$array_y + $side - 1.205}]
set strip_high [expr {$array_y + $step + 1.205}]
rect metal4 [expr {$array_x + 0.195}] $strip_low [expr {$array_x + $array_w - 0.195}] [expr {$strip_low + 1.01}]
rect metal4 [expr {$array_x + 0.195}] [expr {$strip_high - 1.01}] [expr {$array_x + $array_w - 0.195}] $strip_high
for {set c 0} {$c < 5} {incr c} {
    set xm [expr {$array_x + $c * $step + $side / 2.0}]
    rect metal4 [expr {$xm - 1.0}] $strip_low [expr {$xm + 1.0}] $strip_high
}

# Ring the top plates with VSS metal4, open only where the RAMP strap enters
set ring_gap 1.5
set ring_width 1.0
set x1 [expr {$array_x - $ring_gap - $ring_width}]
set y1 [expr {$array_y - $ring_gap - $ring_width}]
set x2 [expr {$array_x + $array_w + $ring_gap + $ring_width}]
set y2 [expr {$array_y + $array_h + $ring_gap + $ring_width}]
set ring_sides [list \
    [list $x1 $y1 $x2 [expr {$y1 + $ring_width}]] \
    [list $x1 [expr {$y2 - $ring_width}] $x2 $y2] \
    [list [expr {$x2 - $ring_width}] $y1 $x2 $y2] \
    [list $x1 $y1 [expr {$x1 + $ring_width}] [expr {$ramp_y - 2.0}]] \
    [list $x1 [expr {$ramp_y + 2.0}] [expr {$x1 + $ring_width}] $y2]]
foreach ring_side $ring_sides {
    lassign $ring_side a b c d
    rect metal4 $a $b $c $d
    rect via3 [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
}
rect metal3 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]

# Run the RAMP strap from its column into the first unit
rect metal4 [expr {$ramp_x - 0.2}] [expr {$ramp_y - 0.5}] [expr {$array_x + 2.0}] [expr {$ramp_y + 0.5}]

# Bridge the VSS column to the plane on metal3
set vss_x [dict get $column VSS]
set vss_low [tcl::mathfunc::min {*}$climbs(VSS)]
set vss_high [tcl::mathfunc::max {*}$climbs(VSS)]
rect metal3 [expr {$vss_x - 0.2}] [expr {$vss_low - 0.6}] [expr {$x1 - 0.2}] [expr {$vss_high + 0.6}]

# Label the ports on their columns
label_columns {VDD VSS RAMP RAMP_RST} {VDD VSS RAMP RAMP_RST}

# Save the ramp and its device cells
centroids {}
finish_block
quit -noprompt
