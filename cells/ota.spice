* the ota assembly: joins the drawn ota_core and its four boosters, with no wire
* loads of its own (the extractions carry them); decks include it as a level

* inputs, outputs, common-mode control vcmfb, bias levels
.subckt ota inp inn op on vcmfb vbn vbp vrn vrp vcb vdda vss
xcore inp inn op on vcmfb vbn vbp gpp gpn gnp gnn fn fp np nn vdda vss ota_core

* one booster for each cascode
xbpp vrp fn gpp vbn vbp vcb vdda vss boost_p
xbpn vrp fp gpn vbn vbp vcb vdda vss boost_p
xbnp vrn np gnp vbp vdda vss boost_n
xbnn vrn nn gnn vbp vdda vss boost_n

.ends
