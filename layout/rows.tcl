# Rows and channels for the iref blocks

set kinds {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}

# Open a new block cell and clear the placement state
proc begin_block {name} {
    global block pitch gap y width rails ties tracks stubs spans climbs base placed cells
    set block $name
    set pitch 0.6
    set gap 0.6
    set y 0.0
    set width 0.0
    set rails {}
    set ties {}
    foreach table {tracks stubs spans climbs base placed cells} {
        array unset $table
        array set $table {}
    }
    load $name
    drc off
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Make one kit device, once for each size
# The generator picks its own cell names, which two blocks could share, so
# each device cell is renamed after its block and size.
proc device_cell {kind w l} {
    global kinds cells block
    if {![info exists cells($kind/$w/$l)]} {
        set made [magic::gencell_makecell sky130::[dict get $kinds $kind] \
            w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1]
        set name [string map {. p} "${block}_${kind}_${w}_${l}"]
        cellname rename $made $name
        set cells($kind/$w/$l) $name
    }
    return $cells($kind/$w/$l)
}

# Expand a pattern of unit letters into devices, each tagged with its group
proc pattern {units letters {set ""}} {
    set devices {}
    foreach letter [split $letters ""] {
        set device [dict get $units $letter]
        if {$set ne "" && $letter ne "D"} {
            lappend device $set:$letter
        }
        lappend devices $device
    }
    return $devices
}

# Place one row with its diffusion bottoms at y, left to right
# An item is a device {kind w l left right gate ?group? ?lift?} or a number,
# which is extra space. A lift raises one device above the row's bottom, to
# centre a narrow device among wide ones. Every gate is contacted on top only, so the gate stubs rise in
# metal1 and the source and drain stubs fall.
proc row {name items} {
    global y width gap stubs base placed
    set x 0.0
    set tallest 0.0
    foreach item $items {
        if {[llength $item] == 1} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item kind w l left right gate group lift
        set bottom [expr {$y + ($lift eq "" ? 0.0 : $lift)}]
        # The generator's origin lies 0.155 um (NMOS) or 0.18 um (PMOS) above
        # the middle of the diffusion, and it moves the box, so the cell is
        # made before the box is set.
        set offset [expr {[string index $kind 0] eq "p" ? 0.18 : 0.155}]
        set centre [expr {$x + 0.29 + $l / 2.0}]
        set cell [device_cell $kind $w $l]
        box [um $centre] [um [expr {$bottom + $w / 2.0 + $offset}]] [um $centre] [um [expr {$bottom + $w / 2.0 + $offset}]]
        getcell $cell child 0 0
        lappend stubs($name,down) [list $left [expr {$centre - $l / 2.0 - 0.145}] [expr {$bottom + 0.1}]]
        lappend stubs($name,down) [list $right [expr {$centre + $l / 2.0 + 0.145}] [expr {$bottom + 0.1}]]
        lappend stubs($name,up) [list $gate $centre [expr {$bottom + $w + 0.3}]]
        if {$group ne ""} {
            lappend placed($group) [list $centre [expr {$bottom + $w / 2.0}] [expr {$w * $l}]]
        }
        set x [expr {$x + $l + 0.58 + $gap}]
        set tallest [expr {max($tallest, $bottom - $y + $w)}]
    }
    set width [expr {max($width, $x - $gap)}]
    set base($name) $y
    puts [format "row %s at y %.2f, %.2f um wide, %d devices" $name $y [expr {$x - $gap}] [llength [lsearch -all -regexp $items {^\S+ }]]]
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
    set y [expr {$y + 1.3}]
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

# Tap the substrate or a well under a row on li, through the row's source
# stubs on the tap's net
proc tie_row {name tap net} {
    global base stubs width ties
    set bottom [expr {$base($name) - 1.3}]
    lappend ties [list $tap $net $bottom]
    rect $tap -1.5 $bottom [expr {$width + 1.5}] [expr {$bottom + 0.45}]
    rect [expr {$tap eq "psubdiff" ? "psubdiffcont" : "nsubdiffcont"}] -0.16 [expr {$bottom + 0.14}] [expr {$width + 0.16}] [expr {$bottom + 0.31}]
    rect locali -1.5 $bottom [expr {$width + 1.5}] [expr {$bottom + 0.8}]
    foreach stub $stubs($name,down) {
        lassign $stub stub_net x
        if {$stub_net eq $net} {
            rect viali [expr {$x - 0.085}] [expr {$bottom + 0.54}] [expr {$x + 0.085}] [expr {$bottom + 0.71}]
        }
    }
}

# Tap the well under a PMOS row through its VDD source stubs
proc tie_well {name} {
    tie_row $name nsubdiff VDD
}

# Drop the source and drain stubs of a row into the channel below it
proc drop {name} {
    global stubs
    lassign $stubs($name,channel) channel rail
    foreach stub $stubs($name,down) {
        connect $channel $rail {*}$stub down
    }
}

# Assign the metal3 columns at each edge, outward from the rows
proc columns {left right} {
    global width column
    set column {}
    foreach net $left index [lsearch -all $left *] {
        dict set column $net [expr {-2.0 - 0.8 * $index}]
    }
    foreach net $right index [lsearch -all $right *] {
        dict set column $net [expr {$width + 2.0 + 0.8 * $index}]
    }
}

# Draw the tap rails, each tied to its column, and the rings that join them
# The rails run out to both edges, where strips join each rail or row tap to
# the next one above it of the same kind and net. Rows between them are then
# ringed: p+ around NMOS rows, n+ inside a well.
proc draw_rails {} {
    global rails ties width column spans
    foreach rail $rails {
        lassign $rail channel net tap bottom
        rect $tap -1.5 $bottom [expr {$width + 1.5}] [expr {$bottom + 0.45}]
        rect [expr {$tap eq "psubdiff" ? "psubdiffcont" : "nsubdiffcont"}] -0.16 [expr {$bottom + 0.14}] [expr {$width + 0.16}] [expr {$bottom + 0.31}]
        rect locali -1.5 $bottom [expr {$width + 1.5}] [expr {$bottom + 0.8}]
        rect viali -0.16 [expr {$bottom + 0.54}] [expr {$width + 0.16}] [expr {$bottom + 0.71}]
        set x [dict get $column $net]
        set reach [expr {$x < 0 ? $x - 1.6 : $x + 1.6}]
        rect metal1 [expr {min($reach, -0.3)}] [expr {$bottom + 0.48}] [expr {max($reach, $width + 0.3)}] [expr {$bottom + 0.77}]
        lappend spans($channel,rail,$net) $x
        lappend ties [list $tap $net $bottom]
    }
    set previous {}
    foreach tie [lsort -real -index 2 $ties] {
        lassign $tie tap net high
        if {[lrange $previous 0 1] eq [list $tap $net]} {
            set low [lindex $previous 2]
            set contact [expr {$tap eq "psubdiff" ? "psubdiffcont" : "nsubdiffcont"}]
            foreach left [list -1.5 [expr {$width + 1.05}]] {
                rect $tap $left $low [expr {$left + 0.45}] [expr {$high + 0.45}]
                rect $contact [expr {$left + 0.14}] [expr {$low + 0.14}] [expr {$left + 0.31}] [expr {$high + 0.31}]
                rect locali $left $low [expr {$left + 0.45}] [expr {$high + 0.8}]
            }
        }
        set previous $tie
    }
}

# Join a rail to its column through two via1 and two via2
proc rail_joint {x level} {
    set side [expr {$x < 0 ? -1 : 1}]
    set near [expr {$x + $side * 0.42}]
    set far [expr {$x + $side * 1.0}]
    rect via1 $near [expr {$level - 0.13}] $far [expr {$level + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$level - 0.6}] [expr {$x + 0.2}] [expr {$level + 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$level - 0.55}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    return [expr {$far + $side * 0.05}]
}

# Draw the metal2 tracks and join them to their columns
proc draw_tracks {} {
    global spans column tracks climbs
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
                lappend xs [rail_joint $x $level]
            } else {
                rect via2 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$level + 0.15}]
            }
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
}

# Label nets on top of their columns; those in ports become ports
proc label_columns {nets ports} {
    global column climbs
    foreach net $nets {
        set x [dict get $column $net]
        set top [tcl::mathfunc::max {*}$climbs($net)]
        box [um [expr {$x - 0.2}]] [um [expr {$top - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$top + 0.2}]]
        label $net c metal3
        if {[lsearch -exact $ports $net] >= 0} {
            port make
        }
    }
}

# Print the centroid of every tagged group, and the distance of each pair
proc centroids {pairs} {
    global block placed
    foreach group [lsort [array names placed]] {
        set sx 0.0
        set sy 0.0
        foreach device $placed($group) {
            lassign $device x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        set count [llength $placed($group)]
        set centre($group) [list [expr {$sx / $count}] [expr {$sy / $count}]]
        puts [format "centroid %s %s: %.3f %.3f um, %d devices" $block $group {*}$centre($group) $count]
    }
    foreach pair $pairs {
        lassign $pair a b
        lassign $centre($a) xa ya
        lassign $centre($b) xb yb
        puts [format "distance %s %s %s: %.3f um" $block $a $b [expr {hypot($xa - $xb, $ya - $yb)}]]
    }
}

# Print the size and save the block with its device cells
proc finish_block {} {
    global block
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $block [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    writeall force
}
