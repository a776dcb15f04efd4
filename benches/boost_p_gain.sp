boost_p dc gain in its loop around a pmos cascode

* booster, holding the cascode's source on vrp
xdut vrp sense out vbn vbp vcb vdda_boost 0 boost_p
vreference reference vrp 0

* the cascode it drives, with the 6 uA of the ota's folding branch
isource vdda sense dc 6u
xcascode drain gate sense vdda sky130_fd_pr__pfet_01v8 w=18.05 l=0.5 ad=5.23 as=5.23 pd=36.68 ps=36.68

.include boost_gain_body.spice
.end
