* junctions of the bootstrapped switches' wells in the drawn mdac_array, which Magic does
* not extract, for the decks that hold the array as xdut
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

xwells_xtxa xdut.xsw.xtxa.well xdut.xsw.xtxa.top vdda 0 wells
xwells_xtxb xdut.xsw.xtxb.well xdut.xsw.xtxb.top vdda 0 wells
xwells_xtca xdut.xsw.xtca.well xdut.xsw.xtca.top vdda 0 wells
xwells_xtcb xdut.xsw.xtcb.well xdut.xsw.xtcb.top vdda 0 wells
xwells_xina xdut.xsw.xina.well xdut.xsw.xina.top vdda 0 wells
xwells_xinfa xdut.xsw.xinfa.well xdut.xsw.xinfa.top vdda 0 wells
xwells_xinb xdut.xsw.xinb.well xdut.xsw.xinb.top vdda 0 wells
xwells_xinfb xdut.xsw.xinfb.well xdut.xsw.xinfb.top vdda 0 wells
xwells_xcsa xdut.xsw.xcsa.well xdut.xsw.xcsa.top vdda 0 wells
xwells_xcsb xdut.xsw.xcsb.well xdut.xsw.xcsb.top vdda 0 wells
xwells_xcfa xdut.xsw.xcfa.well xdut.xsw.xcfa.top vdda 0 wells
xwells_xcfb xdut.xsw.xcfb.well xdut.xsw.xcfb.top vdda 0 wells
xwells_xdpa xdut.xsw.xdpa.well xdut.xsw.xdpa.top vdda 0 wells
xwells_xdnb xdut.xsw.xdnb.well xdut.xsw.xdnb.top vdda 0 wells
xwells_xdza xdut.xsw.xdza.well xdut.xsw.xdza.top vdda 0 wells
xwells_xdzb xdut.xsw.xdzb.well xdut.xsw.xdzb.top vdda 0 wells
xwells_xxoa xdut.xsw.xxoa.well xdut.xsw.xxoa.top vdda 0 wells
xwells_xxob xdut.xsw.xxob.well xdut.xsw.xxob.top vdda 0 wells
xwells_xsin xdut.xexchange.xsin.well xdut.xexchange.xsin.top vdda 0 wells
xwells_xcin xdut.xexchange.xcin.well xdut.xexchange.xcin.top vdda 0 wells
xwells_xsip xdut.xexchange.xsip.well xdut.xexchange.xsip.top vdda 0 wells
xwells_xcip xdut.xexchange.xcip.well xdut.xexchange.xcip.top vdda 0 wells
xwells_xsop xdut.xexchange.xsop.well xdut.xexchange.xsop.top vdda 0 wells
xwells_xcon xdut.xexchange.xcon.well xdut.xexchange.xcon.top vdda 0 wells
xwells_xson xdut.xexchange.xson.well xdut.xexchange.xson.top vdda 0 wells
xwells_xcop xdut.xexchange.xcop.well xdut.xexchange.xcop.top vdda 0 wells
