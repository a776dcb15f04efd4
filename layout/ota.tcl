source [file join [file dirname [info script]] tracks.tcl]
set root [file dirname [file dirname [info script]]]
drc off
gds noduplicates true
foreach cell {ota_core boost_p boost_n} {
    gds read $root/build/layout/$cell.gds
}
start ota

# one leaf with its pins' edge at y: its bottom, or for boost_n, turned upside down to face
# the core, its top
proc leaf {cell name x y {flip 0}} {
    box position 0 0
    getcell $cell
    identify $name
    if {$flip} {
        upsidedown
        lassign [box values] left low right high
        set y [expr {$y - [magic::i2u [expr {$high - $low}]]}]
    }
    move to ${x}um ${y}um
    set placed [box values]
    select clear
    if {[lrange $placed 0 1] != [list [expr {round([magic::u2i $x])}] [expr {round([magic::u2i $y])}]]} {
        error "$name placed at $placed"
    }
}

leaf ota_core xcore 0 0
leaf boost_p xbpp 0 58.6
leaf boost_p xbpn 45.0 58.6
leaf boost_n xbnp 0 -13.9 1
leaf boost_n xbnn 45.0 -13.9 1

# each leaf pin, at its x, drops on metal3 to its net's track in the bus between the rows
set pins_top {
    xcore {vss 30.9 vdda 31.7 fn 34.9 fp 35.7 vbn 38.1 gpp 42.9 gpn 43.7 vbp 44.5}
    xbpp {vss 11.6 vdda 12.4 vbn 13.2 vbp 14.0 vcb 14.8 vrp 15.6 fn 16.4 gpp 17.2}
    xbpn {vss 56.6 vdda 57.4 vbn 58.2 vbp 59.0 vcb 59.8 vrp 60.6 fp 61.4 gpn 62.2}
}
set tracks_top {vss 51.4 vdda 52.1 vbn 52.8 vbp 53.5 vcb 54.2 vrp 54.9 fn 55.6 fp 56.3 gpp 57.0 gpn 57.7}
set pins_bottom {
    xcore {vss 30.9 vdda 31.7 np 33.3 nn 34.1 op 36.5 on 37.3 vbn 38.1 vcmfb 38.9 inp 39.7 inn 40.5
        gnp 41.3 gnn 42.1 vbp 44.5}
    xbnp {vss 11.0 vdda 11.8 vbp 12.6 vrn 13.4 np 14.2 gnp 15.0}
    xbnn {vss 56.0 vdda 56.8 vbp 57.6 vrn 58.4 nn 59.2 gnn 60.0}
}
set tracks_bottom {
    vss -0.8 vdda -1.5 vbp -2.2 vrn -2.9 np -3.6 nn -4.3 gnp -5.0 gnn -5.7
    vbn -6.4 vcmfb -7.1 op -8.5 on -9.9 inn -11.3 inp -12.7
}

# vss shields on both sides of each input and output track, because an output's coupling
# into an input along the bus and the joining wires adds to one side's feedback capacitor
set shields_bottom {-7.8 -9.2 -10.6 -12.0 -13.4}
set ports {inp inn op on vcmfb vbn vbp vrn vrp vcb vdda vss}

proc bus {pins tracks edges} {
    global ports
    set ends {}
    foreach {leaf list} $pins {
        set edge [dict get $edges $leaf]
        foreach {net x} $list {
            set y [dict get $tracks $net]
            rect metal3 [expr {$x - 0.15}] [expr {min($y, $edge)}] [expr {$x + 0.15}] [expr {max($y, $edge)}]
            via $x $y 2 3
            dict lappend ends $net $x
        }
    }
    foreach {net y} $tracks {
        set xs [dict get $ends $net]
        if {$net in $ports} {
            lappend xs 0.4
            set ports [lsearch -all -inline -not -exact $ports $net]
            if {$net ne "vss"} {
                at 0.4 $y 0.2 0.13
                label $net c metal2
            }
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.15}]
    }
}

bus $pins_bottom $tracks_bottom {xcore 0.165 xbnp -14.065 xbnn -14.065}
bus $pins_top $tracks_top {xcore 50.535 xbpp 58.765 xbpn 58.765}

# shields from the ports' edge past the input pins' drops, tied by one strap to vss
set strap_x 4.0
foreach y $shields_bottom {
    rect metal2 0.21 [expr {$y - 0.15}] 41.0 [expr {$y + 0.15}]
    via $strap_x $y 2 3
}
rect metal3 [expr {$strap_x - 0.15}] [expr {[tcl::mathfunc::min {*}$shields_bottom] - 0.165}] \
    [expr {$strap_x + 0.15}] -0.635
via $strap_x -0.8 2 3

# vss on a substrate tap under its track
vss_tap 2.0 -0.8 1.0 1.5

finish ota
quit -noprompt
