# comparator layout

source [file join [file dirname [info script]] rows.tcl]
begin_block comparator

# Join one net's tracks with a metal3 spine inside the block
# X and Y have no edge columns, because the tracks out to them and the
# columns themselves were most of their load. Each of their tracks carries a
# name of its own (Xa to Xe), so draw_tracks draws it no wider than its
# stubs and asks for no column.
proc draw_spine {net x keys} {
    global tracks spans
    set levels {}
    foreach key $keys {
        set level $tracks($key)
        set xs [concat $spans($key) $x]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$level - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$level + 0.15}]
        rect via2 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
        lappend levels $level
    }
    set top [tcl::mathfunc::max {*}$levels]
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$levels] - 0.6}] [expr {$x + 0.2}] [expr {$top + 0.6}]
    box [um [expr {$x - 0.2}]] [um [expr {$top - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$top + 0.2}]]
    label $net c metal3
}

# Find the x of one net's stub in a row
proc stub_x {name side net} {
    global stubs
    foreach stub $stubs($name,$side) {
        if {[lindex $stub 0] eq $net} {
            return [lindex $stub 1]
        }
    }
    error "no $net stub in $name"
}

# Diode loads, cross-coupled pair and the second-stage mirrors
set loads {
    A {nl 6 1.5 VSS DA DA}
    B {nl 6 1.5 VSS DB DB}
    X {nl 6 1.5 VSS DA DB}
    Y {nl 6 1.5 VSS DB DA}
    C {nl 6 1.5 VSS Xc DA}
    E {nl 6 1.5 VSS PX DB}
    D {nl 6 1.5 VSS VSS VSS}
}

# Bias mirror from the BIAS leg to the tail gate
set mirror {
    N {n 1 4 VSS NB NB}
    R {n 1 4 VSS PB NB}
    D {n 1 4 VSS VSS VSS}
}

# Input pair, four fingers each
# The dummies are tied to TAIL alone, since a VDD diffusion in the TAIL well
# would forward-bias it, and LVS drops a dummy only when it is wholly shorted.
set pair {
    A {pl 4 2 TAIL DA INP}
    B {pl 4 2 TAIL DB INN}
    D {pl 4 2 TAIL TAIL TAIL}
}

# Tail units and the PB diode
set tail {
    T {pl 4 4 VDD TAIL PB}
    P {pl 4 4 VDD PB PB}
    D {pl 4 4 VDD VDD VDD}
}

# BIAS leg
set leg {
    B {pl 4 8 VDD BU BIAS}
    D {pl 4 8 VDD VDD VDD}
}

# Second-stage PMOS mirror, not interleaved, so that the drains on X lie together
set load2 {
    A {pl 2 2 VDD PX PX}
    B {pl 2.25 2 VDD Xa PX}
    D {pl 2.2 2 VDD VDD VDD}
}

# Place the second-stage mirror, the output stage and the enable inverters
# The second stage sits at the bottom, next to its NMOS, so that X and PX
# stay short. Wiring on X sets most of the delay, so the X and Y tracks lie
# next to the row they serve and join their spines there.
channel c0 "" {} VDD nsubdiff p1 {EN PX ENB PB NOR CMP Ya Xa}
set low_well_bottom [expr {[lindex $rails end 3] - 0.3}]
row p1 [concat {{pl 2.2 2 VDD VDD VDD} {pl 0.84 1 NOR CMP Yb} {pl 0.42 1 Ya VDD Xb}} \
    [pattern $load2 BBBAAAD] {
    {pl 0.42 1 VDD ENB CAL_EN} {pl 0.42 1 VDD EN ENB}
    1.0
    {p 0.84 0.5 VDD NOR ENB} {p 0.42 0.5 VDD PX EN}
    {p 0.42 0.5 VDD PB EN} {p 0.42 0.5 VDD VDD VDD}
}]
drop p1
set low_well_top [expr {$base(p1) + 2.8}]

# Place the loads in common centroid
# The copies of DA sit either side of the cross-coupled pair, which keeps
# the X track in c1 short.
channel c1 p1 {Yb Xb VDD PX CAL_EN ENB EN} VSS psubdiff n1 {PX DA DB Xc}
row n1 [pattern $loads DABECXYCEBAD loads]
drop n1

# Place the output NMOS, the enable switches and the bias mirror
# The detector NMOS sits under the X spine, with its drain on the side away
# from it.
channel c2 n1 {DA DB} VSS psubdiff n2 {Yc ENB EN NB CMP TAIL PB Xd}
row n2 [concat {
    {n 0.42 0.15 VSS CMP ENB}
    {n 0.42 0.15 VSS ENB CAL_EN} {n 0.42 0.15 VSS EN ENB}
    {n 0.42 0.15 VSS NB ENB} {n 0.42 0.15 VSS TAIL ENB}
    {n 0.42 0.15 VSS CMP Yd} {n 0.42 0.15 VSS Xd ENB}
    1.0
    {nl 1 0.5 VSS VSS VSS} {nl 2 0.5 Yc VSS Xe}
    1.0
} [pattern $mirror DNRRND]]
drop n2

# Place the input pair in a well of its own
channel c3 n2 {Xe Yd ENB CAL_EN NB} VSS psubdiff p2 {DA DB TAIL}
set y [expr {$y + 1.5}]
row p2 [pattern $pair DABBABAABD pair]
drop p2
tie_row p2 nsubdiff TAIL
set pair_well [list [expr {$base(p2) - 1.6}] [expr {$base(p2) + 4.6}] [expr {$width + 1.7}]]

# Place the tail units in four rows above the pair
channel c4 p2 {INP INN TAIL} VDD nsubdiff t1 {TAIL}
set well_bottom [expr {[lindex $rails end 3] - 0.3}]
row t1 [pattern $tail DTTTTTTTTTD]
drop t1
channel c5 t1 {PB} VDD nsubdiff t2 {TAIL}
row t2 [pattern $tail DTTTTTTTTTD]
drop t2
channel c6 t2 {PB} VDD nsubdiff t3 {TAIL}
row t3 [pattern $tail DTTTTTTTTTD]
drop t3
channel c7 t3 {PB} VDD nsubdiff t4 {TAIL PB}
row t4 [pattern $tail DTTTTPTTTTTD]
drop t4

# Place the BIAS leg and its switch
channel c8 t4 {PB} VDD nsubdiff p3 {BU NB}
row p3 [concat [pattern $leg DBBD] 1.0 {
    {p 1 0.5 BU NB ENB} {p 1 0.5 VDD VDD VDD}
}]
drop p3
channel c9 p3 {BIAS ENB} VDD nsubdiff "" {}

# Assign the metal3 columns at each edge
# The rails reach only columns on the left, so VSS and VDD stay there.
columns {PX VSS VDD EN ENB CAL_EN CMP DA DB} {INP INN TAIL PB NB BIAS}
draw_rails
draw_tracks

# Run the X and Y spines, 7 um apart so that they do not couple
draw_spine X [stub_x n2 up Xe] {c0,down,Xa c1,up,Xb c1,down,Xc c2,down,Xd c3,up,Xe}
draw_spine Y [stub_x p1 down Ya] {c0,down,Ya c1,up,Yb c2,down,Yc c3,up,Yd}

# Cover the second stage and the pair with wells of their own, and the tail
# and BIAS leg with one more
rect nwell -1.7 $low_well_bottom [expr {$width + 1.7}] $low_well_top
lassign $pair_well bottom top right
rect nwell -1.7 $bottom $right $top
rect nwell -1.7 $well_bottom [expr {$width + 1.7}] [expr {$y + 1.0}]

# Label the ports and the probed nets
label_columns {VDD VSS INP INN CAL_EN BIAS CMP DA DB TAIL PB PX} {VDD VSS INP INN CAL_EN BIAS CMP}

# Save the comparator and its device cells
centroids {{pair:A pair:B} {loads:A loads:B} {loads:X loads:Y} {loads:C loads:E}}
finish_block
quit -noprompt
