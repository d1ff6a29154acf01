# comparator layout

source [file join [file dirname [info script]] rows.tcl]
begin_block comparator

# Tap a well under a PMOS row on li, through the source stubs of one net
# The input pair sits in a well of its own, tied to TAIL, which tie_well
# cannot do because it taps VDD alone.
proc tie_well_to {name net} {
    global base stubs width
    set bottom [expr {$base($name) - 1.3}]
    rect nsubdiff -0.3 $bottom [expr {$width + 0.3}] [expr {$bottom + 0.45}]
    rect nsubdiffcont -0.16 [expr {$bottom + 0.14}] [expr {$width + 0.16}] [expr {$bottom + 0.31}]
    rect locali -0.3 $bottom [expr {$width + 0.3}] [expr {$bottom + 0.8}]
    foreach stub $stubs($name,down) {
        lassign $stub stub_net x
        if {$stub_net eq $net} {
            rect viali [expr {$x - 0.085}] [expr {$bottom + 0.54}] [expr {$x + 0.085}] [expr {$bottom + 0.71}]
        }
    }
}

# Diode loads, cross-coupled pair and the second-stage mirrors
set loads {
    A {nl 6 1.5 VSS DA DA}
    B {nl 6 1.5 VSS DB DB}
    X {nl 6 1.5 VSS DA DB}
    Y {nl 6 1.5 VSS DB DA}
    C {nl 6 1.5 VSS X DA}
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
    B {pl 2.2 2 VDD X PX}
    D {pl 2.2 2 VDD VDD VDD}
}

# Place the second-stage mirror, the output stage and the enable inverters
# The second stage sits at the bottom, next to its NMOS and to the left-hand
# columns, so that X and PX stay short. Wiring on X sets most of the delay,
# so its tracks and column lie between nets that hold still while CMP turns.
channel c0 "" {} VDD nsubdiff p1 {X EN PX ENB Y PB NOR CMP}
set low_well_bottom [expr {[lindex $rails end 3] - 0.3}]
row p1 [concat {{pl 2.2 2 VDD VDD VDD} {pl 0.42 2 VDD Y X} {pl 0.84 1 NOR CMP Y}} \
    [pattern $load2 BBBAAAD] {
    {pl 0.42 1 VDD ENB CAL_EN} {pl 0.42 1 VDD EN ENB}
    1.0
    {p 0.84 0.5 VDD NOR ENB} {p 0.42 0.5 VDD PX EN}
    {p 0.42 0.5 VDD PB EN} {p 0.42 0.5 VDD VDD VDD}
}]
drop p1
set low_well_top [expr {$base(p1) + 2.8}]

# Place the loads in common centroid
channel c1 p1 {X VDD PX CAL_EN Y ENB EN} VSS psubdiff n1 {X PX DA DB}
row n1 [pattern $loads DABCEXYECBAD loads]
drop n1

# Place the output NMOS, the enable switches and the bias mirror
channel c2 n1 {DA DB} VSS psubdiff n2 {X ENB Y EN NB CMP TAIL PB}
row n2 [concat {
    {nl 1 0.5 VSS VSS VSS} {nl 1 0.5 VSS Y X}
    1.0
    {n 0.42 0.15 VSS X ENB} {n 0.42 0.15 VSS CMP Y} {n 0.42 0.15 VSS CMP ENB}
    {n 0.42 0.15 VSS ENB CAL_EN} {n 0.42 0.15 VSS EN ENB}
    {n 0.42 0.15 VSS NB ENB} {n 0.42 0.15 VSS TAIL ENB}
} [pattern $mirror DNRRND]]
drop n2

# Place the input pair in a well of its own
channel c3 n2 {X ENB Y CAL_EN NB} VSS psubdiff p2 {DA DB TAIL}
set y [expr {$y + 1.5}]
row p2 [pattern $pair DABBABAABD pair]
drop p2
tie_well_to p2 TAIL
set pair_well [list [expr {$base(p2) - 1.6}] [expr {$base(p2) + 4.6}] [expr {$width + 1.0}]]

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
columns {X PX Y VSS VDD EN ENB CAL_EN CMP DA DB} {INP INN TAIL PB NB BIAS}
draw_rails
draw_tracks

# Cover the second stage and the pair with wells of their own, and the tail
# and BIAS leg with one more
rect nwell -1.0 $low_well_bottom [expr {$width + 1.0}] $low_well_top
lassign $pair_well bottom top right
rect nwell -1.0 $bottom $right $top
rect nwell -1.0 $well_bottom [expr {$width + 1.0}] [expr {$y + 1.0}]

# Label the ports and the probed nets
label_columns {VDD VSS INP INN CAL_EN BIAS CMP DA DB TAIL PB X PX Y} {VDD VSS INP INN CAL_EN BIAS CMP}

# Save the comparator and its device cells
centroids {{pair:A pair:B} {loads:A loads:B} {loads:X loads:Y} {loads:C loads:E}}
finish_block
quit -noprompt
