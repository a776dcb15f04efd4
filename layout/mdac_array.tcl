source [file join [file dirname [info script]] tracks.tcl]
set root [file dirname [file dirname [info script]]]
drc off
gds noduplicates true
foreach cell {bootsw mdac_caps cmfb vrefn_sw} {
    gds read $root/build/layout/$cell.gds
}
start mdac_array

# pins of each leaf in its own coordinates, on its pin edge at y = edge
set leaves {
    bootsw {edge 0 left -0.4 right 35.46 pins {ctl 15.4 ctlb 16.2 vss 17.0 in 17.8 ref 18.6 vdda 19.4 out 20.2}}
    mdac_caps {edge -17.1 left -4.345 right 123.16
        pins {vss -1.6 bfb 36.32 bfa 37.72 bsb 58.38 tb 61.88 ta 64.68 bsa 80.44 xb 83.94 xa 86.74}}
    cmfb {edge 0 left 0 right 52.76 pins {vss 28.0 op 28.8 vcm 29.6 on 30.4 vdda 31.2 vcmfb 32.0 vbn 32.8
        p1 33.6 p1b 34.4 p2 35.2 p2b 36.0}}
    vrefn_sw {edge 0 left 0.055 right 8.59 pins {vss 4.4 vrefn 5.2 dacn 6.0 dacp 6.8 bsa 7.6 bsb 8.4}}
}

# switches: in, out, ref, ctl, ctlb
set switches {
    xtxa {xa ta vrefn topx topxb}
    xtxb {xb tb vrefn topx topxb}
    xtca {vcm ta vcm topcm topcmb}
    xtcb {vcm tb vcm topcm topcmb}
    xina {vinp bsa vinp ins insb}
    xinfa {vinp bfa vinp ins insb}
    xinb {vinn bsb vinn ins insb}
    xinfb {vinn bfb vinn ins insb}
    xcsa {op bsa op cso csob}
    xcsb {on bsb on cso csob}
    xcfa {op bfa op cfo cfob}
    xcfb {on bfb on cfo cfob}
    xdpa {vrefp bsa vrefp dacp dacpb}
    xdnb {vrefp bsb vrefp dacn dacnb}
    xdza {vcm bsa vcm dacz daczb}
    xdzb {vcm bsb vcm dacz daczb}
    xxoa {op xa vcm xo xob}
    xxob {on xb vcm xo xob}
    xsin {xa amp_inn vrefn straight_in straight_inb}
    xcin {xa amp_inp vrefn crossed_in crossed_inb}
    xsip {xb amp_inp vrefn straight_in straight_inb}
    xcip {xb amp_inn vrefn crossed_in crossed_inb}
    xsop {op amp_op amp_op straight_out straight_outb}
    xcon {on amp_op amp_op crossed_out crossed_outb}
    xson {on amp_on amp_on straight_out straight_outb}
    xcop {op amp_on amp_on crossed_out crossed_outb}
}
set others {
    xvrefn {vrefn_sw {}}
    xcaps {mdac_caps {}}
    xcmfb {cmfb {op amp_op on amp_on}}
}

# columns from the left, upper leaves over lower ones ("-" leaves a bootsw's place empty);
# the a side's switches sit above the b side's, so that both sides of a pair run alike, and
# the capacitors, the x switches, the exchange and the cmfb lie together next to the ota.
# xtca and xtcb sit right of the top plates' pins, so that ta and tb run equally far.
set columns {
    {xvrefn} {}
    {xdza} {xdzb}
    {xdpa} {xdnb}
    {xina} {xinb}
    {xinfa} {xinfb}
    {xcsa} {xcsb}
    {xcfa} {xcfb}
    {- xtca xtcb} {xcaps}
    {xtxa} {xtxb}
    {xxoa} {xxob}
    {xcin} {xcip}
    {xsin} {xsip}
    {xsop} {xson}
    {xcop} {xcon}
    {} {xcmfb}
}

source [file join [file dirname [info script]] mdac_bus.tcl]
set tracks {}
set shields {}
set supplies {}
set empty {}
set k 0
foreach net $bus_order {
    set y [on_grid [expr {-0.8 - 0.7 * $k}]]
    switch -- $net {
        vss {lappend shields $y}
        vdda {lappend supplies $y}
        - {lappend empty $y}
        default {dict set tracks $net $y}
    }
    incr k
}
set upper_edge 0
set lower_edge [on_grid [expr {-0.8 - 0.7 * ($k - 1) - 0.8}]]
set rails [dict create \
    vss,upper [tcl::mathfunc::max {*}$shields] vss,lower [tcl::mathfunc::min {*}$shields] \
    vdda,upper [tcl::mathfunc::max {*}$supplies] vdda,lower [tcl::mathfunc::min {*}$supplies]]
set internal {xa xb ta tb bsa bsb bfa bfb}

proc cell_of {name} {
    global switches others
    if {[dict exists $switches $name]} {
        return bootsw
    }
    return [lindex [dict get $others $name] 0]
}

proc rename_of {name} {
    global switches others
    if {[dict exists $switches $name]} {
        lassign [dict get $switches $name] in out ref ctl ctlb
        return [dict create in $in out $out ref $ref ctl $ctl ctlb $ctlb]
    }
    return [lindex [dict get $others $name] 1]
}

proc width_of {cell} {
    global leaves
    return [expr {[dict get $leaves $cell right] - [dict get $leaves $cell left]}]
}

# one leaf with its pin edge on the bus; returns its pins as net, x pairs
proc leaf {name left flip} {
    global leaves upper_edge lower_edge
    set cell [cell_of $name]
    set rename [rename_of $name]
    set info [dict get $leaves $cell]
    set x [expr {$left - [dict get $info left]}]
    box values 0 0 0 0
    if {$flip} {
        set y [expr {$lower_edge + [dict get $info edge]}]
        getcell $cell v child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        set y [expr {$upper_edge - [dict get $info edge]}]
        getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
    identify $name
    set placed [box values]
    select clear
    if {abs([magic::i2u [expr {[lindex $placed 2] - [lindex $placed 0]}]] - [width_of $cell]) > 0.01 ||
        abs([magic::i2u [lindex $placed 0]] - $left) > 0.01} {
        error "$name placed at $placed"
    }
    set pins {}
    foreach {pin px} [dict get $info pins] {
        set net [expr {[dict exists $rename $pin] ? [dict get $rename $pin] : $pin}]
        lappend pins $net [on_grid [expr {$x + $px}]]
    }
    return $pins
}

# pin offsets of a leaf from its left edge
proc offsets {name} {
    global leaves
    set info [dict get $leaves [cell_of $name]]
    set result {}
    foreach {pin px} [dict get $info pins] {
        lappend result [expr {$px - [dict get $info left]}]
    }
    return $result
}

# each lower leaf goes at the first place, right of the last, where no pin meets an upper pin
set drops {}
set upper_pins {}
set upper_next 2.0
set lower_next 2.0
set last_lower ""
foreach {ups lows} $columns {
    set start [expr {max($upper_next, $lower_next - 5.7)}]
    set left $start
    foreach name $ups {
        if {$name eq "-"} {
            set left [expr {$left + 36.5}]
            continue
        }
        foreach {net x} [leaf $name $left 0] {
            lappend drops [list $net $x upper $name]
            lappend upper_pins $x
        }
        set cell [cell_of $name]
        set left [expr {$left + [width_of $cell] + ($cell eq "bootsw" ? 0.64 : 2.0)}]
    }
    set upper_next $left

    foreach name $lows {
        set cell [cell_of $name]
        set left $start
        if {$last_lower ne ""} {
            set gap [expr {$cell eq "bootsw" && [cell_of $last_lower] eq "bootsw" ? 0.64 : 2.0}]
            set left [expr {max($start, $lower_next + $gap)}]
        }
        while 1 {
            set clear 1
            foreach px [offsets $name] {
                foreach ux $upper_pins {
                    if {abs($left + $px - $ux) < 0.9} {
                        set clear 0
                    }
                }
            }
            if {$clear} break
            set left [expr {$left + 0.1}]
        }
        foreach {net x} [leaf $name $left 1] {
            lappend drops [list $net $x lower $name]
        }
        set lower_next [expr {$left + [width_of $cell]}]
        set last_lower $name
    }
}
set right_edge [expr {max($upper_next, $lower_next) + 4.0}]

# drops on metal3 from each pin edge to the pin's track; vss and vdda drop to the rail on
# their own side. A drop that crosses most of the bus runs on metal4, two levels above the
# tracks it crosses, and the pads at its ends are widened to metal3's least area.
set ends {}
set drop_xs {}
set risers {}
foreach drop $drops {
    lassign $drop net x side
    lappend drop_xs $x
    if {[dict exists $rails $net,$side]} {
        set y [dict get $rails $net,$side]
        dict lappend ends $net,$side $x
    } else {
        set y [dict get $tracks $net]
        dict lappend ends $net $x
    }
    set edge [expr {$side eq "upper" ? $upper_edge : $lower_edge}]
    if {abs($y - $edge) > 14.0} {
        set turn [expr {$side eq "upper" ? $edge - 0.45 : $edge + 0.45}]
        rect metal3 [expr {$x - 0.21}] [expr {min($turn - 0.16, $edge)}] [expr {$x + 0.21}] [expr {max($turn + 0.16, $edge)}]
        via $x $turn 3 4
        rect metal4 [expr {$x - 0.15}] [expr {min($y, $turn)}] [expr {$x + 0.15}] [expr {max($y, $turn)}]
        rect metal3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
        via $x $y 2 4
        lappend risers $net $x $y
    } else {
        rect metal3 [expr {$x - 0.15}] [expr {min($y, $edge)}] [expr {$x + 0.15}] [expr {max($y, $edge)}]
        via $x $y 2 3
    }
}

# vss on metal4 beside a bottom plate's riser wherever a top plate's riser runs within the
# extraction's 8 um halo, since the pair would otherwise couple along the whole bus
set rail [dict get $rails vss,lower]
foreach {net x y} $risers {
    if {$net ni {bsa bsb bfa bfb}} continue
    foreach {other other_x other_y} $risers {
        if {$other ni {xa xb ta tb} || abs($other_x - $x) > 8.0} continue
        set shield_x [expr {$other_x > $x ? $x + 1.0 : $x - 1.0}]
        rect metal4 [expr {$shield_x - 0.15}] [expr {$rail - 0.16}] \
            [expr {$shield_x + 0.15}] [expr {min($y, $other_y) + 0.5}]
        rect metal3 [expr {$shield_x - 0.21}] [expr {$rail - 0.3}] [expr {$shield_x + 0.21}] [expr {$rail + 0.3}]
        via $shield_x $rail 2 4
    }
}

# the column toward the ota, a vss rise between every two nets that rise in it. The lowest
# pin takes the rightmost rise, so that no rise crosses another net's stub.
set column_x [expr {$right_edge - 1.0}]
set lowest -0.8
foreach {net y} [lsort -stride 2 -index 1 -real $facing] {
    if {$net eq "vss" || $net eq "vdda"} continue
    set track_y [dict get $tracks $net]
    rect metal3 [expr {$column_x - 0.15}] [expr {min($track_y, $y)}] [expr {$column_x + 0.15}] [expr {max($track_y, $y)}]
    via $column_x $track_y 2 3
    via $column_x $y 2 3
    dict lappend ends $net $column_x
    rect metal2 [expr {$column_x - 0.19}] [expr {$y - 0.15}] [expr {$right_edge + 0.19}] [expr {$y + 0.15}]
    set lowest [expr {min($lowest, $track_y)}]
    set column_x [expr {$column_x - 1.6}]
}
set top [dict get $rails vss,upper]
set rises {}
for {set x [expr {$right_edge - 1.8}]} {$x > $column_x} {set x [expr {$x - 1.6}]} {
    rect metal3 [expr {$x - 0.15}] [expr {$lowest - 0.165}] [expr {$x + 0.15}] [expr {$top + 0.165}]
    via $x $top 2 3
    lappend rises $x
}

# shields between the stubs, on every vss rise
foreach y $facing_shields {
    rect metal2 [expr {[tcl::mathfunc::min {*}$rises] - 0.19}] [expr {$y - 0.15}] \
        [expr {$right_edge + 0.19}] [expr {$y + 0.15}]
    foreach x $rises {
        via $x $y 2 3
    }
}

# signal tracks on metal2, from their first to their last drop
set spans {}
foreach {net y} $tracks {
    set xs [dict get $ends $net]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    dict set spans $y [list $low $high]
    rect metal2 [expr {$low - 0.19}] [expr {$y - 0.15}] [expr {$high + 0.19}] [expr {$y + 0.15}]
}

# straps across the bus where no drop runs: vss every 30 um, so that every shield reaches
# one, and vdda between the two vdda rails every 90 um
proc clear_of {x xs distance} {
    foreach other $xs {
        if {abs($other - $x) < $distance} {
            return 0
        }
    }
    return 1
}
set straps {}
set supply_straps {}
set x 3.0
while {$x < $right_edge - 14.0} {
    if {[clear_of $x $drop_xs 1.0] && [clear_of [expr {$x + 1.0}] $drop_xs 1.0]} {
        lappend straps $x
        if {[llength $straps] % 3 == 1} {
            lappend supply_straps [expr {$x + 1.0}]
        }
        set x [expr {$x + 30.0}]
    } else {
        set x [expr {$x + 0.5}]
    }
}
set top [dict get $rails vss,upper]
set bottom [dict get $rails vss,lower]
foreach x $straps {
    rect metal3 [expr {$x - 0.15}] [expr {$bottom - 0.165}] [expr {$x + 0.15}] [expr {$top + 0.165}]
}
set top [dict get $rails vdda,upper]
set bottom [dict get $rails vdda,lower]
foreach x $supply_straps {
    rect metal3 [expr {$x - 0.15}] [expr {$bottom - 0.165}] [expr {$x + 0.15}] [expr {$top + 0.165}]
    via $x $top 2 3
    via $x $bottom 2 3
}

# vdda rails from their drops to the straps, the upper one on to the ota
foreach side {upper lower} {
    set xs [concat [dict get $ends vdda,$side] $supply_straps]
    if {$side eq "upper"} {
        lappend xs $right_edge
    }
    set y [dict get $rails vdda,$side]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.15}]
}

# vss rails across the cell; each shield covers its neighbours and reaches a strap
foreach y $shields {
    if {$y == [dict get $rails vss,upper] || $y == [dict get $rails vss,lower]} {
        set low 0.4
        set high $right_edge
    } else {
        set low $right_edge
        set high 0
        foreach step {0.7 -0.7} {
            for {set other [on_grid [expr {$y + $step}]]} {[lsearch -exact $empty $other] >= 0} \
                {set other [on_grid [expr {$other + $step}]]} {}
            if {[dict exists $spans $other]} {
                lassign [dict get $spans $other] other_low other_high
                set low [expr {min($low, $other_low)}]
                set high [expr {max($high, $other_high)}]
            }
        }
        if {$high < $low} {
            set low [lindex $straps 0]
            set high $low
        }
        set reached 0
        foreach x $straps {
            if {$x >= $low && $x <= $high} {
                set reached 1
            }
        }
        if {!$reached} {
            set nearest [lindex $straps 0]
            foreach x $straps {
                if {min(abs($x - $low), abs($x - $high)) < min(abs($nearest - $low), abs($nearest - $high))} {
                    set nearest $x
                }
            }
            set low [expr {min($low, $nearest)}]
            set high [expr {max($high, $nearest)}]
        }
    }
    rect metal2 [expr {$low - 0.19}] [expr {$y - 0.15}] [expr {$high + 0.19}] [expr {$y + 0.15}]
    foreach x $straps {
        if {$x >= $low - 0.01 && $x <= $high + 0.01} {
            via $x $y 2 3
        }
    }
}

# ports at the left end of their tracks, those toward the ota on the column's stubs; the
# places are written out for the assembly, which labels its ports on them
set ports {}
foreach {net y} [concat $tracks [list vdda [dict get $rails vdda,upper]]] {
    if {$net in $internal} continue
    if {[dict exists $facing $net]} {
        set x [expr {$right_edge - 0.2}]
        set y [dict get $facing $net]
        at $x $y 0.2 0.13
        lappend ports $net [list $x $y]
    } else {
        set x [lindex [dict get $spans $y] 0]
        at $x $y 0.15 0.13
        lappend ports $net [list $x $y]
    }
    label $net c metal2
}
set file [open $root/build/layout/mdac_array_ports.tcl w]
puts $file [list set array_ports $ports]
close $file

# vss on a substrate tap under its track
vss_tap 2.0 -0.8 1.0 1.5

finish mdac_array
quit -noprompt
