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

# Unit array, bottom row first
# Every group except bit 0 is point-symmetric about the centre slot, so each
# bit's IOUT and IRAMP groups share the centroid of the array. The two single
# units of bit 0 sit side by side at the centre.
set array {
    DMmgGFfmMGgmMEemMGgDD
    DGMmfFGgmMCcmMGgmMFfD
    DgmMEemMGgfFMmgGMmbBD
    DmgGMmeEMmgGFfmMGgmMD
    DMFfgGMmIIIINcCMmgGMD
    DmgGMmeEIIIIIMmgGFfmD
    DMFfgGMmIDAaImMGgfFMD
    DmfFGgmMIIIIIEemMGgmD
    DMGgmMCcNIIIImMGgfFMD
    DMmgGMmfFGgmMEemMGgmD
    DBbmMGgmMFfgGMmeEMmgD
    DfFMmgGMmcCMmgGFfmMGD
    DDgGMmeEMmgGMmfFGgmMD
}

set bits {{1 0} {2 1} {4 2} {8 3} {16 4} {32 5}}
set unit_nets {SO SR SI XI NB XO48 XR48 XO1 XR1 XO2 XR2 XO4 XR4 XO8 XR8 XO16 XR16 XO32 XR32}
set bit_gates {}
foreach pair $bits {
    lassign $pair k b
    lappend bit_gates GO$k DO$k GR$k DR$k
}
set code_nets {}
foreach b {5 4 3 2 1 0} {
    lappend code_nets CODE$b C${b}B C$b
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

# Collect the cascodes, IOUT and IRAMP fingers side by side
set cascodes {{pl 0.84 0.5 VDD VDD VDD}}
for {set i 0} {$i < 5} {incr i} {
    lappend cascodes {pl 0.84 0.5 XI IDIFF VC}
}
for {set i 0} {$i < 12} {incr i} {
    lappend cascodes {pl 0.84 0.5 XO48 IOUT VC} {pl 0.84 0.5 XR48 IRAMP VC}
}
foreach {k w fingers} {1 0.42 1 2 0.42 1 4 0.84 1 8 0.84 2 16 0.84 4 32 0.84 8} {
    for {set i 0} {$i < $fingers} {incr i} {
        lappend cascodes [list pl $w 0.5 XO$k IOUT GO$k] [list pl $w 0.5 XR$k IRAMP GR$k] \
            [list pl $w 0.5 XO$k VSS DO$k] [list pl $w 0.5 XR$k VSS DR$k]
    }
}
lappend cascodes {pl 0.84 0.5 VDD VDD VDD}

# Collect the rail switches, SO and SR fingers alternating
set switches {{p 1.5 0.25 VDD SI VSS} {p 1.5 0.25 VDD SI VSS}}
for {set i 0} {$i < 9} {incr i} {
    lappend switches {p 1.85 0.25 VDD SO VSS} {p 1.85 0.25 VDD SR ENB}
}

# Place the NMOS: code inverters, cascode bias and pass devices
channel c0 "" {} VSS psubdiff n1 [concat {NB VC ENB} $code_nets $bit_gates]
row n1 [concat $inverters_n {{n 0.84 4 VSS NB NB} {n 0.84 4 VSS VC NB} {n 0.84 4 VSS VC NB}} 1.0 $passes]
drop n1
tie_row n1 psubdiff VSS

# Place the small PMOS above the well edge
channel c1 n1 [concat {NB CAL_EN} $code_nets] VDD nsubdiff p1 [concat {SI SO SR VC ENB} $code_nets $bit_gates]
set well_bottom [expr {[lindex $rails end 3] - 0.4}]
row p1 [concat $switches $inverters_p $pullups 1.0 {{pl 1.25 14 VDD VC VC}}]
drop p1
tie_well p1

# Place the cascodes
channel c2 p1 [concat {VSS ENB VC CAL_EN} $code_nets] VDD nsubdiff p2 [concat {XI IDIFF IOUT IRAMP VSS} [lrange $unit_nets 5 end]]
row p2 $cascodes
drop p2

# Place the decoupling of the gate line and VC
channel c3 p2 [concat {VC} $bit_gates] VDD nsubdiff p3 {}
set decaps {}
for {set i 0} {$i < 20} {incr i} {
    lappend decaps [list pl 10 5 VDD VDD [expr {$i < 4 ? "IDIFF" : "VC"}]]
}
row p3 $decaps
drop p3

# Place the unit array
# Every channel between unit rows holds the same tracks, so the rows keep
# one pitch and the symmetry of the slots holds in microns.
set below p3
set gates {IDIFF VC}
foreach letters $array index [lsearch -all $array *] {
    channel u$index $below $gates VDD nsubdiff a$index $unit_nets
    row a$index [pattern $units $letters unit]
    drop a$index
    set below a$index
    set gates {IDIFF}
}
channel top $below {IDIFF} VDD nsubdiff "" {}

# Assign the metal3 columns at each edge
# VDD and VSS must stay on the left, because draw_rails reaches a rail's
# column only on that side and a right column would leave the rail open.
columns [concat {VDD VSS IDIFF VC IOUT IRAMP} $unit_nets GR1 DR1 GR2 DR2 GR4 DR4 GR8 DR8 GR16 DR16 GR32 DR32] \
    [concat {ENB CAL_EN} $code_nets GO1 DO1 GO2 DO2 GO4 DO4 GO8 DO8 GO16 DO16 GO32 DO32]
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
