* x nodes xa, xb, sampling top plates ta, tb, bottom plates bsa, bsb, bfa, bfb
.subckt mdac_caps xa ta bsa bfa xb tb bsb bfb vss

* two rows of four 0.25 pF units in a ring of sixteen dummies, so that
* every capacitor's two units share the array's centroid
*   d  d  d  d  d  d
*   d  fa sa sb fb d
*   d  fb sb sa fa d
*   d  d  d  d  d  d
* each gap between columns carries the left column's bottom plates, a vss shield and
* the right column's top plates down to the pins
* top plate (c0) on the x side, because the bottom plate carries the substrate capacitance
xfa1 xa bfa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit; two make the 0.5 pF that kT/C asks of each capacitor
xfa2 xa bfa sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsa1 ta bsa sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsa2 ta bsa sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xfb1 xb bfb sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xfb2 xb bfb sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsb1 tb bsb sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsb2 tb bsb sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* dummies of the ring, both plates on vss
xd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd5 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd6 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd7 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd8 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd9 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd10 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd11 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd12 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd13 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd14 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd15 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xd16 vss vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
