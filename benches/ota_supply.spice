* supply, bias and vcm of the benches on the ota alone, with the sinks' gate
* held for a search; the deck names the ota's outputs op and on

* input and output common mode
.param vcm=0.85

* supply and bias
vsupply vdda 0 {vdd}
ibias 0 vbn dc 1u
rbias vbn 0 10meg
xbias vbn vbp vrn vrp vcb vdda 0 bias

* vcm pin, also the dac level
vcm_source vcm_source 0 {vcm}
rvcm vcm_source vcm 50
cvcm vcm 0 20p

* cmfb phase, amplify
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* sinks held by the search
* the cmfb output is coupled through 1 uF, because the leakage of its open switches
* would otherwise outweigh the 1 Tohm hold and set the level
vgate_level gate_level 0 0.6
rgate_level gate_level vcmfb 1e12
xcmfb op on cmfb_out vcm vbn p1 p1b p2 p2b vdda 0 cmfb
ccouple cmfb_out vcmfb 1u
