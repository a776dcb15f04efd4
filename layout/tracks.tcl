set stub 0.26
set track_width 0.26
set channel_width 0.3

# coordinates are in um, snapped to the kit's 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc at {x y half_width half_height} {
    box values [on_grid [expr {$x - $half_width}]]um [on_grid [expr {$y - $half_height}]]um \
        [on_grid [expr {$x + $half_width}]]um [on_grid [expr {$y + $half_height}]]um
}

# via stack from metal level low up to metal level high at one point
proc via {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        switch $level {
            1 {at $x $y 0.13 0.13; sky130::via1_draw}
            2 {at $x $y 0.14 0.14; sky130::via2_draw}
            3 {at $x $y 0.16 0.16; sky130::via3_draw}
        }
    }
}

proc start {cell} {
    drc off
    load $cell -silent
    box values 0 0 0 0
}

proc finish {cell} {
    select top cell
    set root [file dirname [file dirname [info script]]]
    file mkdir $root/build/layout
    gds write $root/build/layout/$cell.gds
}

# one kit device with its diffusion's lower left corner at x, bottom; returns the
# centres of its diffusion strips and of its gates
proc device {name kind w l nf x bottom} {
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0
    dict set parameters botc 0

    # the pfet generator wraps its diffusion in 0.18 um of n-well, and its box starts there
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    if {$kind eq "pfet_01v8"} {
        set margin 0.18
        set below 0.31
    } else {
        set margin 0
        set below 0.13
    }
    set left [on_grid [expr {$x - $margin}]]
    set low [on_grid [expr {$bottom - $below}]]
    box position ${left}um ${low}um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$parameters
    select cell $name
    set placed [box values]
    select clear
    set expected {}
    foreach value [list $left $low [expr {$left + $width + 2 * $margin}]] {
        lappend expected [expr {round([magic::u2i $value])}]
    }
    if {[lrange $placed 0 2] != $expected} {
        error "$name placed at $placed, expected $expected"
    }

    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [on_grid [expr {$x + 0.145 + $j * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [on_grid [expr {$x + 0.145 + ($i + 0.5) * $pitch}]]
    }
    return [list $strips $gates]
}

# a row of devices: each strip drops on metal1 to its net's track below the row, each
# gate rises to its net's track above, and a dummy gate ("-") is tied to its outer strip
proc row {kind bottom devices below above} {
    global channel reach stub track_width
    set contact_rise [expr {$kind eq "pfet_01v8" ? 0.32 : 0.275}]
    set ends {}
    foreach {name w l x strips gates} $devices {
        set nf [llength $gates]
        lassign [device $name $kind $w $l $nf $x $bottom] xs xg
        set top [expr {$bottom + $w}]
        set pad [expr {$top + $contact_rise}]

        foreach sx $xs net $strips {
            set track_y [dict get $below $net]
            rect metal1 [expr {$sx - 0.115}] [expr {$track_y - 0.13}] [expr {$sx + 0.115}] $bottom
            via $sx $track_y 1 2
            dict lappend ends below,$net $sx
        }

        set i -1
        foreach gx $xg net $gates {
            incr i
            if {$net eq "-"} {
                set sx [lindex $xs [expr {$i == 0 ? 0 : $nf}]]
                set reach_x [expr {$i == 0 ? $gx + $l / 2 - 0.02 : $gx - $l / 2 + 0.02}]
                rect metal1 [expr {$sx - 0.115}] $top [expr {$sx + 0.115}] [expr {$pad + 0.115}]
                rect metal1 [expr {min($sx - 0.115, $reach_x)}] [expr {$pad - 0.115}] \
                    [expr {max($sx + 0.115, $reach_x)}] [expr {$pad + 0.115}]
                continue
            }
            set track_y [dict get $above $net]
            rect metal1 [expr {$gx - $stub / 2}] [expr {$pad - 0.115}] [expr {$gx + $stub / 2}] $track_y
            via $gx $track_y 1 2
            dict lappend ends above,$net $gx
        }
    }

    # tracks run from their first via to the channel
    foreach side {below above} {
        foreach {net track_y} [set $side] {
            if {![dict exists $ends $side,$net]} continue
            set xs [dict get $ends $side,$net]
            if {[dict exists $channel $net]} {
                set cx [dict get $channel $net]
                lappend xs $cx
                via $cx $track_y 2 3
                dict lappend reach $net $track_y
            }
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$track_y - $track_width / 2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$track_y + $track_width / 2}]
        }
    }
}

# substrate (ptap) or n-well (ntap) tap strip over x0..x1, joined on metal1 to its net's channel track
proc tap {kind x0 x1 y net} {
    global channel reach
    at [expr {($x0 + $x1) / 2}] $y [expr {($x1 - $x0) / 2}] 0.085
    if {$kind eq "ptap"} {
        sky130::subconn_draw
    } else {
        # the kit draws no n-well tap strip, so this one follows its substrate tap
        paint nsc
        box grow e 0.08um
        box grow w 0.08um
        paint li
        box grow e 0.04um
        box grow w 0.04um
        paint nsd
    }
    at [expr {($x0 + $x1) / 2}] $y [expr {($x1 - $x0) / 2}] 0.085
    sky130::mcon_draw
    set cx [dict get $channel $net]
    rect metal1 $x0 [expr {$y - 0.115}] [expr {$cx + 0.18}] [expr {$y + 0.115}]
    via $cx $y 1 3
    dict lappend reach $net $y
}

# vss on a substrate tap half_width either side of x, joined up to metal2 and labelled at label_x
proc vss_tap {x y half_width label_x} {
    at $x $y $half_width 0.085
    sky130::subconn_draw
    at $x $y $half_width 0.085
    sky130::mcon_draw
    via $x $y 1 2
    at $label_x $y 0.2 0.1
    label vss c metal1
}

# channel tracks on metal3, from their lowest to their highest reach
proc channel_tracks {} {
    global channel reach channel_width
    foreach {net cx} $channel {
        set ys [dict get $reach $net]
        rect metal3 [expr {$cx - $channel_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
            [expr {$cx + $channel_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    }
}

# a port label on a channel track's end at the cell's edge
proc pin {net y} {
    global channel reach channel_width
    set cx [dict get $channel $net]
    dict lappend reach $net $y
    at $cx $y [expr {$channel_width / 2}] 0.15
    label $net c metal3
}

# a mim capacitor size wide and height tall (square unless given) with its box's lower left
# corner at x, y; its top plate (c0) joins the channel on metal4 from the upper half, its
# bottom plate through a metal3 tab on the left
proc mim {name size top bottom x y {height ""}} {
    global channel reach
    if {$height eq ""} {
        set height $size
    }
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $size
    dict set parameters l $height
    box position ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
    select cell $name
    set placed [box values]
    select clear
    set expected {}
    foreach value [list $x $y [expr {$x + $size + 1.86}] [expr {$y + $height + 0.4}]] {
        lappend expected [expr {round([magic::u2i $value])}]
    }
    if {$placed != $expected} {
        error "$name placed at $placed, expected $expected"
    }

    set middle [expr {$y + 0.2 + $height / 2}]
    set upper [on_grid [expr {$middle + $height / 4}]]
    set lower [on_grid [expr {$middle - $height / 4}]]
    set cx [dict get $channel $top]
    via $cx $upper 3 4
    rect metal4 $cx [expr {$upper - 0.2}] [expr {$x + 0.2 + $size / 2}] [expr {$upper + 0.2}]
    dict lappend reach $top $upper

    set cx [dict get $channel $bottom]
    rect metal3 [expr {$x - 1.0}] [expr {$lower - 0.3}] [expr {$x + 0.1}] [expr {$lower + 0.3}]
    via [expr {$x - 0.6}] $lower 3 4
    via $cx $lower 3 4
    rect metal4 $cx [expr {$lower - 0.2}] [expr {$x - 0.6}] [expr {$lower + 0.2}]
    dict lappend reach $bottom $lower
}
