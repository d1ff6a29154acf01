# trim_mirror layout

source [file join [file dirname [info script]] rows.tcl]
begin_block trim_mirror

# Mirror units, upper case for IOUT and lower case for IRAMP
# M is the fixed 48, A to G the bits 0 to 5 with D left out for the dummy.
set units {
    M {pl 0.5 14 SO XO48 IDIFF} m {pl 0.5 14 SR XR48 IDIFF}
    A {pl 0.5 14 SO XO1 IDIFF}  a {pl 0.5 14 SR XR1 IDIFF}
    B {pl 0.5 14 SO XO2 IDIFF}  b {pl 0.5 14 SR XR2 IDIFF}
    C {pl 0.5 14 SO XO4 IDIFF}  c {pl 0.5 14 SR XR4 IDIFF}
    E {pl 0.5 14 SO XO8 IDIFF}  e {pl 0.5 14 SR XR8 IDIFF}
    F {pl 0.5 14 SO XO16 IDIFF} f {pl 0.5 14 SR XR16 IDIFF}
    G {pl 0.5 14 SO XO32 IDIFF} g {pl 0.5 14 SR XR32 IDIFF}
    I {pl 0.5 14 SI XI IDIFF}
    N {pl 0.5 14 VDD NB IDIFF}
    D {pl 0.5 14 VDD VDD VDD}
}

# Unit array, bottom half and centre row
# The large groups fill whole rows, IOUT and IRAMP rows taking turns, so
# their channels need two tracks. The small bits, the input units and NB sit
# in the rows next to the centre.
set half {
    DMMMMMMMD
    DmmmmmmmD
    DGGGGGGGD
    DgggggggD
    DMMMMMMMD
    DmmmmmmmD
    DFFFFFFFD
    DfffffffD
    DMMMMMMMD
    DmmmmmmmD
    DGGGGGGGD
    DgggggggD
    DmgFmfgmD
    DMEGMGEMD
    DecebeceD
    DIECBCEID
    DIIINIIID
}
set centre DIIDAaIID

# Turn the bottom half about the centre slot to make the top half
# Every group except bit 0 is then point-symmetric about the centre slot, so
# each bit's IOUT and IRAMP groups share the centroid of the array. The two
# single units of bit 0 sit side by side at the centre.
set array [concat $half [list $centre]]
foreach letters [lreverse $half] {
    lappend array [string reverse $letters]
}

set bits {{1 0} {2 1} {4 2} {8 3} {16 4} {32 5}}
set bit_gates {}
foreach pair $bits {
    lassign $pair k b
    lappend bit_gates GO$k DO$k GR$k DR$k
}
set code_nets {}
set decoded_nets {}
foreach b {5 4 3 2 1 0} {
    lappend code_nets CODE$b C${b}B C$b
    lappend decoded_nets C${b}B C$b
}

# List the source and drain nets of a row of units, rail left out
proc unit_nets {units letters} {
    set nets {}
    foreach letter [split $letters ""] {
        lassign [dict get $units $letter] kind w l left right
        foreach net [list $left $right] {
            if {$net ne "VDD" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Collect the code inverters, pull-ups and pass devices
set inverters_p {}
set inverters_n {}
foreach b {5 4 3 2 1 0} {
    lappend inverters_p [list p 0.84 0.35 VDD C${b}B CODE$b] [list p 0.84 0.35 VDD C$b C${b}B]
    lappend inverters_n [list n 0.42 0.15 VSS C${b}B CODE$b] [list n 0.42 0.15 VSS C$b C${b}B]
}
lappend inverters_p {p 0.84 0.35 VDD ENB CAL_EN}
lappend inverters_n {n 0.42 0.15 VSS ENB CAL_EN}
set pullups {}
set passes {}
foreach arr {O R} {
    foreach pair $bits {
        lassign $pair k b
        lappend pullups [list p 0.42 0.5 VDD G$arr$k C$b] [list p 0.42 0.5 VDD D$arr$k C${b}B]
        lappend passes [list nl 0.42 0.5 VC G$arr$k C$b] [list nl 0.42 0.5 VC D$arr$k C${b}B]
    }
}

# Collect the cascodes on VC, the IOUT fingers nearest the IOUT column
# IOUT's tracks run over the well, and every femtofarad from IOUT to VDD or
# to a node that follows VDD puts charge into the output at each supply edge.
# The IOUT fingers therefore sit together, so that IOUT's tracks stay short.
set dummy {pl 0.84 0.5 VDD VDD VDD}
set fixed_cascodes [list $dummy]
for {set i 0} {$i < 5} {incr i} {
    lappend fixed_cascodes {pl 0.84 0.5 XI IDIFF VC}
}
for {set i 0} {$i < 12} {incr i} {
    lappend fixed_cascodes {pl 0.84 0.5 XO48 IOUT VC}
}
for {set i 0} {$i < 12} {incr i} {
    lappend fixed_cascodes {pl 0.84 0.5 XR48 IRAMP VC}
}
lappend fixed_cascodes $dummy

# Collect the cascodes and steering devices of the bits, IOUT fingers first
set bit_cascodes [list $dummy]
set bit_drains {}
set ramp_cascodes {}
set dump_cascodes {}
foreach {k w fingers} {1 0.42 1 2 0.42 1 4 0.84 1 8 0.84 2 16 0.84 4 32 0.84 8} {
    for {set i 0} {$i < $fingers} {incr i} {
        lappend bit_cascodes [list pl $w 0.5 XO$k IOUT GO$k]
        lappend ramp_cascodes [list pl $w 0.5 XR$k IRAMP GR$k]
        lappend dump_cascodes [list pl $w 0.5 XO$k VSS DO$k] [list pl $w 0.5 XR$k VSS DR$k]
    }
    lappend bit_drains XO$k XR$k
}
set bit_cascodes [concat $bit_cascodes $ramp_cascodes $dump_cascodes [list $dummy]]
lappend bit_drains VSS IRAMP IOUT

# Collect the rail switches, SO and SR fingers alternating
set switches {{p 1.5 0.25 VDD SI VSS} {p 1.5 0.25 VDD SI VSS}}
for {set i 0} {$i < 9} {incr i} {
    lappend switches {p 1.85 0.25 VDD SO VSS} {p 1.85 0.25 VDD SR ENB}
}

# Place the NMOS: code inverters, cascode bias and pass devices
channel c0 "" {} VSS psubdiff n1 [concat {NB VC ENB} $decoded_nets $bit_gates]
row n1 [concat $inverters_n {{n 0.84 4 VSS NB NB} {n 0.84 4 VSS VC NB} {n 0.84 4 VSS VC NB}} 1.0 $passes]
drop n1
tie_row n1 psubdiff VSS

# Place the small PMOS above the well edge
channel c1 n1 [concat {NB CAL_EN} $code_nets] VDD nsubdiff p1 [concat {SI SO SR VC ENB} $decoded_nets $bit_gates]
set well_bottom [expr {[lindex $rails end 3] - 0.4}]
row p1 [concat $switches $inverters_p $pullups 1.0 {{pl 1.25 14 VDD VC VC}}]
drop p1
tie_well p1

# Place the cascodes, those on VC first
channel c2 p1 [concat {VSS ENB VC CAL_EN} $code_nets] VDD nsubdiff p2 {XI IDIFF XO48 XR48 IRAMP IOUT}
row p2 $fixed_cascodes
drop p2
channel c3 p2 {VC} VDD nsubdiff p3 $bit_drains
row p3 $bit_cascodes
drop p3

# Place the decoupling of the gate line and VC
channel c4 p3 $bit_gates VDD nsubdiff p4 {}
set decaps {}
for {set i 0} {$i < 20} {incr i} {
    lappend decaps [list pl 10 5 VDD VDD [expr {$i < 4 ? "IDIFF" : "VC"}]]
}
row p4 $decaps
drop p4

# Place the unit array
# A channel holds the tracks of the row above it, padded to the count of the
# row below, so the pitch under each row equals the pitch over its mirror
# image and the rows stay symmetric in y.
set below p4
set gates {IDIFF VC}
set previous 0
foreach letters $array index [lsearch -all $array *] {
    set nets [unit_nets $units $letters]
    set count [llength $nets]
    for {set spare $count} {$spare < $previous} {incr spare} {
        lappend nets spare$spare
    }
    channel u$index $below $gates VDD nsubdiff a$index $nets
    row a$index [pattern $units $letters unit]
    drop a$index
    set below a$index
    set gates {IDIFF}
    set previous $count
}
channel top $below {IDIFF} VDD nsubdiff "" {}

# Assign the metal3 columns
# The array nets climb over the dummy slots at the row ends, where the metal
# covers no matched unit. The nets of the small devices never reach the
# array, so their columns stay over the rows below it.
proc place_columns {nets x step} {
    global column
    foreach net $nets {
        dict set column $net $x
        set x [expr {$x + $step}]
    }
}
set column {}
place_columns {VDD SO SI XI XO48 XO32 XO16 XO8 XO4 XO2 XO1} 1.0 0.8
place_columns {IDIFF NB SR XR48 XR32 XR16 XR8 XR4 XR2 XR1} [expr {$width - 1.0}] -0.8
place_columns [concat {CAL_EN ENB} $code_nets {VSS VC IOUT IRAMP}] 17.0 0.8
place_columns $bit_gates 50.0 0.8
draw_rails
draw_tracks

# Cover the PMOS rows with one n-well
rect nwell -1.7 $well_bottom [expr {$width + 1.7}] [expr {$y + 1.0}]

# Label the ports
set ports {VDD VSS IDIFF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN IOUT IRAMP}
label_columns $ports $ports

# Print the centroids against the middle of the unit slots
set xs {}
set ys {}
foreach group [array names placed unit:*] {
    foreach device $placed($group) {
        lappend xs [lindex $device 0]
        lappend ys [lindex $device 1]
    }
}
set placed(centre) [list [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
    [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}] 0.0]]
centroids {
    {unit:M unit:m} {unit:A unit:a} {unit:B unit:b} {unit:C unit:c} {unit:E unit:e}
    {unit:F unit:f} {unit:G unit:g} {unit:I centre} {unit:N centre}
}
finish_block
quit -noprompt
