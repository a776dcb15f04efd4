* references in, comparator thresholds thp, thn out
.subckt ladder vrefp vrefn thp thn vss
* string, eight equal units, 3:2:3
xr1 vrefp upper1 vss sky130_fd_pr__res_high_po w=0.35 l=28 $ 29 kohm unit, 231 kohm keeps the string near 3.5 uA
xr2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=28
xr3 upper2 thp vss sky130_fd_pr__res_high_po w=0.35 l=28
xr4 thp middle vss sky130_fd_pr__res_high_po w=0.35 l=28
xr5 middle thn vss sky130_fd_pr__res_high_po w=0.35 l=28
xr6 thn lower1 vss sky130_fd_pr__res_high_po w=0.35 l=28
xr7 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=28
xr8 lower2 vrefn vss sky130_fd_pr__res_high_po w=0.35 l=28

* tap decoupling
* 1 pF lets the two comparators kick a tap by up to 11 mV and move their trip
* point by at most 7 mV (ff_cold), about a tenth of the 60 mV offset limit.
* More capacitance only slows the 54 kohm string, which must restore the tap
* before the next decision.
xcp thp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xcn thn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends ladder
