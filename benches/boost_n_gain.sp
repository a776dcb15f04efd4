boost_n dc gain in its loop around an nmos cascode

* booster, holding the cascode's source on vrn
xdut vrn sense out vbp vdda_boost 0 boost_n
vreference reference vrn 0

* the cascode it drives, with the 6 uA of the ota's sink
isink sense 0 dc 6u
xcascode drain gate sense 0 sky130_fd_pr__nfet_01v8 w=7.37 l=0.5 ad=2.14 as=2.14 pd=15.32 ps=15.32

.include boost_gain_body.spice
.end
