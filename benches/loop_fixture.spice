.include ../cells/ota.spice

* configuration and cmfb phase
* config 1 to 4 is sampling, transfer, hold and amplify. The cmfb runs in p1 for
* sampling and hold, and in p2 for transfer and amplify. With refresh = 1 the cmfb
* is clocked from t_clock on, from a configuration held in p1.
.param vcm=0.85
.param config=1
.param refresh=0
.param phase2={(config==2) + (config==4)}

* timing of the held phase
* The operating point leaves every switch open, so each bootstrap starts charged.
* Sampling then sets the charge of every capacitor, as in P1, and after a gap the
* configuration closes and stays. The tones are read over window from t_start,
* and the refresh run puts its charge step on at t_step.
.param edge=1n
.param t_release=1n t_sample=5n t_gap=60n t_close=70n
.param t_start=300n window=1200n t_stop={t_start + window}
.param t_step=180n t_clock=300n half=416.667n gap=10n t_end={t_clock + gap + 5*half + 5n}
.csparam t_start={t_start} t_stop={t_stop} t_end={t_end}

* the default solver, because klu, which the configuration sets for the long benches,
* stopped the transfer configuration at ss_cold with a time step too small on the array's
* extraction, and the default solver runs these decks faster
.option sparse

* supplies and bias
vdda vdda 0 {vdd}
ibias 0 vbn 1u
ribias vbn 0 10meg
xbias vbn vbp vrn vrp vcb vdda 0 bias

* references, vcm and inputs at their pins
vrefp_source vrefp_source 0 1.25
rrefp vrefp_source vrefp 50
crefp vrefp 0 20p
vrefn_source vrefn_source 0 0.45
rrefn vrefn_source vrefn 50
crefn vrefn 0 20p
vcm_source vcm_source 0 {vcm}
rcm vcm_source vcm 50
ccm vcm 0 20p
vin_source vin_source 0 {vcm}
rinp vin_source vinp 500
rinn vin_source vinn 500

* switch controls: open, sampling, open, then the configuration
.subckt loop_control ctl ctlb vdda sample=0 held=0
vctl ctl 0 pwl(0 0 {t_sample} 0 {t_sample+edge} {sample*vdd} {t_gap} {sample*vdd} {t_gap+edge} 0
+ {t_close} 0 {t_close+edge} {held*vdd})
ectlb ctlb 0 vdda ctl 1
.ends

xins ins insb vdda loop_control sample=1 held={config==1}
xxo xo xob vdda loop_control sample=1 held={config==1}
xtopx topx topxb vdda loop_control sample=1 held={config!=3}
xtopcm topcm topcmb vdda loop_control sample=0 held={config==3}
xcfo cfo cfob vdda loop_control sample=0 held={config!=1}
xcso cso csob vdda loop_control sample=0 held={(config==2) + (config==3)}
xdacp dacp dacpb vdda loop_control sample=0 held=0
xdacn dacn dacnb vdda loop_control sample=0 held=0
xdacz dacz daczb vdda loop_control sample=0 held={config==4}
xstraight_in straight_in straight_inb vdda loop_control sample=1 held=1
xstraight_out straight_out straight_outb vdda loop_control sample=1 held=1
xcrossed_in crossed_in crossed_inb vdda loop_control sample=0 held=0
xcrossed_out crossed_out crossed_outb vdda loop_control sample=0 held=0

* cmfb phases, held, or clocked with 10 ns gaps for the refresh run
vp1 p1 0 pulse({vdd*(1 - phase2)} {vdd*(1 - phase2)*(1 - refresh)} {t_clock} {edge} {edge} {half + gap - edge} {2*half})
vp2 p2 0 pulse({vdd*phase2} {vdd*(phase2 + refresh*(1 - phase2))} {t_clock + gap} {edge} {edge} {half - gap - edge} {2*half})
ep1b p1b 0 vdda p1 1
ep2b p2b 0 vdda p2 1

* the ota and mdac_array face each other at ota_* and amp_*, which the decks join
xota ota_inp ota_inn ota_op ota_on ota_vcmfb vbn vbp vrn vrp vcb vdda 0 ota
xarray vinp vinn vrefp vrefn vcm op on amp_inp amp_inn amp_op amp_on vcmfb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ p1 p1b p2 p2b vbn vdda 0 mdac_array

* comparator inputs, estimate
ccompp op 0 20f
ccompn on 0 20f

* operating point
* The ota starts in unity feedback, its outputs loaded to vcm through 3 kohm and
* its sinks' gate driven so that their common mode sits on vcm. The load keeps the
* common-mode gain low enough for Newton to converge. Every helper lets go at
* t_release, before any switch moves, and the cmfb's capacitors keep the charge
* that the level set.
.nodeset v(ota_op)={vcm} v(ota_on)={vcm} v(ota_inp)={vcm} v(ota_inn)={vcm}
vrelease release 0 pwl(0 1 {t_release} 1 {t_release + edge} 0)
ecommon common 0 poly(2) ota_op 0 ota_on 0 0 0.5 0.5
ehelper helper vbn common vcm 30
shelper helper ota_vcmfb release 0 helper_switch
sunity_p ota_on ota_inp release 0 helper_switch
sunity_n ota_op ota_inn release 0 helper_switch
sload_p ota_op vcm release 0 load_switch
sload_n ota_on vcm release 0 load_switch
.model helper_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
.model load_switch sw vt=0.5 vh=0.1 ron=3k roff=1e15

* tones of the injections
* Voltage and current tones take turns on whole bins of the window up to 70 MHz,
* closest around the crossovers, and each ramps in over the first 50 ns. A current
* tone is the slope of a ramped charge wave, because a plain ramped sine leaves a
* net charge on the nodes that touch only capacitors (x and vcmfb), which moved
* the common mode by 20 mV. The common-mode loop is not symmetric, so a product of
* two tones lands on the sum and difference bins. Its tones stay on odd bins, with
* voltage on 1 mod 4 and current on 3 mod 4, where no such product falls.
.param tone_v=1m tone_i=0.2u common_tone_v=1m common_tone_i=0.05u
.func ramp_in(t) {min(1, t/50n)}
.func slope_in(t) {t < 50n ? 1/50n : 0}
.func tone(t, k, phase) {ramp_in(t)*sin(2*pi*k*t/window + phase)}
.func flow(t, k, phase) {ramp_in(t)*cos(2*pi*k*t/window + phase) + slope_in(t)*sin(2*pi*k*t/window + phase)*window/(2*pi*k)}
.func tones_v(t) {tone_v*(tone(t, 2, 2.0) + tone(t, 4, 0.9) + tone(t, 6, 4.1) + tone(t, 8, 0.5) + tone(t, 10, 3.4)
+ + tone(t, 12, 2.3) + tone(t, 14, 0.4) + tone(t, 16, 3.2) + tone(t, 19, 0.2) + tone(t, 23, 2.7)
+ + tone(t, 27, 0.4) + tone(t, 32, 0.6) + tone(t, 38, 2.7) + tone(t, 45, 5.2) + tone(t, 54, 0.8)
+ + tone(t, 64, 1.4) + tone(t, 76, 3.9))}
.func tones_i(t) {tone_i*(flow(t, 3, 6.0) + flow(t, 5, 3.6) + flow(t, 7, 2.5) + flow(t, 9, 6.1) + flow(t, 11, 0.3)
+ + flow(t, 13, 5.4) + flow(t, 15, 1.8) + flow(t, 17, 0.9) + flow(t, 21, 0.7) + flow(t, 25, 1.9)
+ + flow(t, 30, 5.1) + flow(t, 35, 1.1) + flow(t, 42, 3.7) + flow(t, 50, 4.0) + flow(t, 59, 2.3)
+ + flow(t, 70, 3.4) + flow(t, 83, 0.4))}
.func common_tones_v(t) {common_tone_v*(tone(t, 5, 0.4) + tone(t, 9, 1.3) + tone(t, 13, 4.3) + tone(t, 17, 2.7) + tone(t, 21, 2.0)
+ + tone(t, 25, 3.7) + tone(t, 29, 2.8) + tone(t, 33, 1.9) + tone(t, 41, 5.0) + tone(t, 49, 4.4)
+ + tone(t, 57, 1.5) + tone(t, 69, 3.6) + tone(t, 81, 3.3))}
.func common_tones_i(t) {common_tone_i*(flow(t, 3, 5.5) + flow(t, 7, 4.6) + flow(t, 11, 1.8) + flow(t, 15, 6.2) + flow(t, 19, 0.7)
+ + flow(t, 23, 2.6) + flow(t, 27, 4.8) + flow(t, 31, 1.0) + flow(t, 39, 3.1) + flow(t, 47, 0.2)
+ + flow(t, 55, 4.2) + flow(t, 67, 4.8) + flow(t, 79, 3.6))}
