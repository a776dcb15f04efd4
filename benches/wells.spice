* junctions of a drawn bootstrapped switch's wells, which Magic does not extract
* Linear capacitors at the kit's zero-bias junction capacitance of the corner, from the
* wells of the drawn bootsw: the isolated p-well over its deep n-well (113.39 um2 and
* 42.96 um of edge, pw2dn) and the pmos n-well on top over the substrate (11.4 um2 and
* 15.4 um of edge, with the ps2nw edge figure). Both come out about 1.5 times the
* junctions' value at their working bias, so the boost errs low. The kit's pw2dn diode
* was not used, because it scales its series resistance with the area down to about
* 1e-11 ohm and the transient stopped at its first step.
.subckt wells well top vdda vss
cwell well vdda {sw_pw_dnw_cj*113.39e-12 + 3.743e-16*sw_func_pw_dnw_cj*42.96}
ctop top vss {sw_nw_pw_cj*11.4e-12 + 5.822e-16*sw_func_nw_pw_cj*15.4}
.ends
