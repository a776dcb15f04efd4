.subckt mdac_caps xa ta bsa bfa xb tb bsb bfb vss

* 4 x 4 array of 0.25 pF units with a ring of dummies, common centroid
*   fa sa sb fb
*   sb fb fa sa
*   sa fa fb sb
*   fb sb sa fa
* top plate (c0) on the x side, because the bottom plate carries the substrate capacitance
xfa1 xa bfa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit, two a capacitor for 0.5 pF from kT/C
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
.ends
