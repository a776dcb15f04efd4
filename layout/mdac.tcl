source [file join [file dirname [info script]] tracks.tcl]
source [file join [file dirname [info script]] mdac_bus.tcl]
set root [file dirname [file dirname [info script]]]
drc off
gds noduplicates true
foreach cell {ota mdac_array} {
    gds read $root/build/layout/$cell.gds
}
source $root/build/layout/mdac_array_ports.tcl
start mdac

# the array's column meets the ota's lower bus track for track, so each joining wire is straight
box values 0 0 0 0
getcell mdac_array child 0 0 parent 0 0
identify xarray
set array_right [magic::i2u [lindex [box values] 2]]
select clear
set ota_x [on_grid [expr {$array_right + 4.0}]]
box values 0 0 0 0
getcell ota child 0 0 parent ${ota_x}um 0
identify xota
set placed [box values]
select clear
if {abs([magic::i2u [lindex $placed 0]] - $ota_x) > 0.01 || abs([magic::i2u [lindex $placed 1]] + 33.3) > 0.01} {
    error "xota placed at $placed"
}

foreach y [concat [dict values $facing] $facing_shields] {
    rect metal2 [expr {$array_right - 0.5}] [expr {$y - 0.15}] [expr {$ota_x + 0.6}] [expr {$y + 0.15}]
}

# ports where the array has its own
set inner {amp_inp amp_inn amp_op amp_on vcmfb}
foreach {net place} $array_ports {
    if {$net in $inner} continue
    lassign $place x y
    at $x $y 0.15 0.13
    paint metal2
    label $net c metal2
}

# the ota's own bias inputs on its bus tracks
foreach {net y} {vbp -2.2 vrn -2.9 vcb 54.2 vrp 54.9} {
    at [expr {$ota_x + 0.4}] $y 0.2 0.13
    paint metal2
    label $net c metal2
}

# vss on a substrate tap under its joining wire
set tap_x [expr {$array_right + 2.0}]
vss_tap $tap_x -0.8 0.6 [expr {$tap_x - 0.3}]

finish mdac
quit -noprompt
