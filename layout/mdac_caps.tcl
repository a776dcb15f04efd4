source [file join [file dirname [info script]] tracks.tcl]
start mdac_caps

set size 11.0
set unit_width [expr {$size + 1.86}]
set unit_height [expr {$size + 0.4}]
set column_pitch [expr {$unit_width + 9.2}]
set row_pitch [expr {$unit_height + 3.0}]

# rows from the bottom; each active unit is {top plate, bottom plate}
set floorplan {
    {d d d d d d}
    {d {xb bfb} {tb bsb} {ta bsa} {xa bfa} d}
    {d {xa bfa} {ta bsa} {tb bsb} {xb bfb} d}
    {d d d d d d}
}

# channels in the gap right of each column: the left column's bottom plates and the right
# column's top plates, with vss shields between the nets of a pair and between bottom and
# top plates. The top plate of a right column's lower unit runs in the last slot, beside
# its own unit only; that of its upper unit, which passes the lower unit, runs in the
# middle with empty slots either side.
set gaps {
    {- - - vss - xa - vss - xb}
    {bfb vss bfa vss - ta - vss - tb}
    {bsb vss bsa vss - tb - vss - ta}
    {bsa vss bsb vss - xb - vss - xa}
    {bfa vss bfb - - - - - - -}
}

# the channel of each net that runs on to its pin, x nearest the switches on the right
set pinned {xb {3 5} xa {3 9} tb {2 5} ta {2 9} bsb {2 0} bsa {3 0} bfb {1 0} bfa {1 2}}

# tracks below the array, shielded likewise
set tracks {
    bsa -1.0 bsb -2.4 bfa -3.8 bfb -5.2 ta -7.3 tb -10.1 xa -12.9 xb -15.7
}
set shields {-1.7 -3.1 -4.5 -5.9 -8.7 -11.5 -14.3}
set bottom -17.1

# bottom-plate stubs (net, gap and slot of its channel, height, left end) beside their own
# side's top-plate track. They give cs the coupling that the x reset switch gives cf from
# op and on. Their lengths were trimmed on the extracted ratio at tt, and b's is shorter
# because that side read 0.02 % higher than a with equal stubs.
set stubs {bsa 2 2 -6.6 44.1 bsb 2 0 -9.4 45.8}

proc slot_x {gap slot} {
    global column_pitch unit_width
    return [expr {$gap * $column_pitch + $unit_width + 1.4 + 0.7 * $slot}]
}

proc channel_of {net side column} {
    global gaps
    # a top plate faces the gap on its left, a bottom plate the gap on its right
    set gap [expr {$side eq "top" ? $column - 1 : $column}]
    return [slot_x $gap [lsearch -exact [lindex $gaps $gap] $net]]
}

set count 0
set reach {}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$column * $column_pitch}]
        set y [expr {$row * $row_pitch}]
        set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set parameters w $size
        dict set parameters l $size
        box position ${x}um ${y}um
        set entry [lindex $floorplan $row $column]
        if {$entry eq "d"} {
            incr count
            set name xd$count
        } else {
            set name x[string range [lindex $entry 1] 1 end]$row$column
        }
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
        select cell $name
        set placed [box values]
        select clear
        set expected {}
        foreach value [list $x $y [expr {$x + $unit_width}] [expr {$y + $unit_height}]] {
            lappend expected [expr {round([magic::u2i $value])}]
        }
        if {$placed != $expected} {
            error "$name placed at $placed, expected $expected"
        }

        if {$entry eq "d"} {
            # dummy plates shorted on metal4
            rect metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $unit_width - 0.02}] [expr {$y + $size + 0.005}]
            continue
        }

        lassign $entry top_net bottom_net
        set upper [expr {$y + 0.2 + 0.75 * $size}]
        set lower [expr {$y + 0.2 + 0.25 * $size}]
        set cx [channel_of $top_net top $column]
        via $cx $upper 3 4
        rect metal4 [expr {$cx - 0.2}] [expr {$upper - 0.2}] [expr {$x + 1.0}] [expr {$upper + 0.2}]
        dict lappend reach $top_net,$cx $upper
        set cx [channel_of $bottom_net bottom $column]
        via $cx $lower 3 4
        rect metal4 [expr {$x + $unit_width - 0.4}] [expr {$lower - 0.2}] [expr {$cx + 0.2}] [expr {$lower + 0.2}]
        dict lappend reach $bottom_net,$cx $lower
    }
}

# dummy ring joined on metal4 across the gaps
foreach row {0 3} {
    set y [expr {$row * $row_pitch + 0.2 + 0.5 * $size}]
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$column * $column_pitch + $unit_width - 0.4}]
        rect metal4 $x [expr {$y - 0.5}] [expr {$x + $column_pitch - $unit_width + 1.0}] [expr {$y + 0.5}]
    }
}
foreach column {0 5} {
    set x [expr {$column * $column_pitch + 0.2 + 0.5 * $size}]
    for {set row 0} {$row < 3} {incr row} {
        set y [expr {$row * $row_pitch + $size - 0.5}]
        rect metal4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y + $row_pitch - $size + 1.5}]
    }
}

# shield channels from the dummy ring down to the cell's edge, joined to every shield track
set high [expr {3 * $row_pitch + 0.2 + 0.5 * $size}]
set shield_xs {}
for {set gap 0} {$gap < 5} {incr gap} {
    foreach net [lindex $gaps $gap] slot {0 1 2 3 4 5 6 7 8 9} {
        if {$net ne "vss"} continue
        set cx [slot_x $gap $slot]
        lappend shield_xs $cx
        via $cx [expr {0.2 + 0.5 * $size}] 3 4
        via $cx $high 3 4
        foreach shield_y $shields {
            via $cx $shield_y 2 3
        }
        rect metal3 [expr {$cx - 0.15}] $bottom [expr {$cx + 0.15}] [expr {$high + 0.165}]
    }
}

# channels down to their tracks, the pinned ones on to the cell's edge
foreach key [dict keys $reach] {
    lassign [split $key ,] net cx
    set track_y [dict get $tracks $net]
    via $cx $track_y 2 3
    dict lappend ends $net $cx
    set low [expr {$track_y - 0.165}]
    if {$cx == [slot_x {*}[dict get $pinned $net]]} {
        set low $bottom
        at $cx [expr {$bottom + 0.15}] 0.15 0.15
        label $net c metal3
    }
    rect metal3 [expr {$cx - 0.15}] $low [expr {$cx + 0.15}] [expr {[tcl::mathfunc::max {*}[dict get $reach $key]] + 0.165}]
}

# stubs on their channels
foreach {net gap slot y left} $stubs {
    set cx [slot_x $gap $slot]
    rect metal3 [expr {$cx - 0.15}] [expr {$y - 0.165}] [expr {$cx + 0.15}] [dict get $tracks $net]
    via $cx $y 2 3
    rect metal2 $left [expr {$y - 0.15}] [expr {$cx + 0.19}] [expr {$y + 0.15}]
}

foreach {net track_y} $tracks {
    set xs [dict get $ends $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$track_y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$track_y + 0.15}]
}
foreach shield_y $shields {
    via -1.6 $shield_y 2 3
    rect metal2 -1.79 [expr {$shield_y - 0.15}] [expr {[tcl::mathfunc::max {*}$shield_xs] + 0.19}] [expr {$shield_y + 0.15}]
}

# vss from the dummy ring down a channel at the left to a substrate tap at the pin
set vx -1.6
via $vx [expr {0.2 + 0.5 * $size}] 3 4
rect metal4 [expr {$vx - 0.2}] [expr {0.2 + 0.5 * $size - 0.5}] 1.0 [expr {0.2 + 0.5 * $size + 0.5}]
rect metal3 [expr {$vx - 0.15}] $bottom [expr {$vx + 0.15}] [expr {0.2 + 0.5 * $size + 0.165}]
at [expr {$vx - 1.5}] [expr {$bottom + 0.6}] 1.0 0.085
sky130::subconn_draw
at [expr {$vx - 1.5}] [expr {$bottom + 0.6}] 1.0 0.085
sky130::mcon_draw
rect metal1 [expr {$vx - 2.5}] [expr {$bottom + 0.485}] [expr {$vx + 0.18}] [expr {$bottom + 0.715}]
via $vx [expr {$bottom + 0.6}] 1 3
at [expr {$vx - 2.0}] [expr {$bottom + 0.6}] 0.2 0.1
label vss c metal1

finish mdac_caps
quit -noprompt
