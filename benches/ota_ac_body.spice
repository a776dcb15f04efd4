* ota_ac's fixture and measures, shared by the deck on the ota's level (ota_ac.sp)
* and the deck on the drawn ota assembly (ota_ac_drawn.sp)

.include ota_supply.spice

* ota, closed through 1 TH at dc and open above a few mHz
* the drive and coupling capacitors stay at 1 uF, since 1 TF spoils the ac solution at ss_cold
xota inp inn op on vcmfb vbn vbp vrn vrp vcb vdda 0 ota
lfeedback_a op feedback_a 1e12
voffset_a feedback_a inn 0
lfeedback_b on feedback_b 1e12
voffset_b inp feedback_b 0
cdrive_p inp drive_p 1u
cdrive_n inn drive_n 1u
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180

* amplify loads
* the switches are bootstrapped and carry no boost in .ac, so each closed one is a
* 400 ohm resistor, its on-resistance at ss_cold
xcaps xa ta bsa bfa xb tb bsb bfb 0 mdac_caps
rcfa op bfa 400
rcfb on bfb 400
rtxa xa ta 400
rtxb xb tb 400
rdza vcm bsa 400
rdzb vcm bsb 400

* x carries no ota input here, so it is held at vcm through 1 Tohm
rxa xa vcm 1e12
rxb xb vcm 1e12

* wire loads
cwxa xa 0 10f
cwxb xb 0 10f
cwta ta 0 10f
cwtb tb 0 10f
cwbsa bsa 0 15f
cwbsb bsb 0 15f
cwbfa bfa 0 15f
cwbfb bfb 0 15f
cwop op 0 30f
cwon on 0 30f

* comparator inputs, estimate
ccompp op 0 20f
ccompn on 0 20f

* short-circuit copy for gm, outputs held at vcm
xgm inp_gm inn_gm op_gm on_gm vcmfb_gm vbn vbp vrn vrp vcb vdda 0 ota
rgate_level_gm gate_level vcmfb_gm 1e12
vout_p op_gm vcm_source 0
vout_n on_gm vcm_source 0
vgm_p inp_gm 0 dc {vcm} ac 0.5
vgm_n inn_gm 0 dc {vcm} ac 0.5 180

.control
set num_threads=1

* every vector is made here, in the constants plot, because one made after an analysis
* is lost when its plot is destroyed
let vcm = 0.85
compose swings values 0 0.2 0.4
let gains = vector(3)*0
let levels = vector(3)*0
let commons = vector(3)*0
let found = vector(3)*0
let swing = 0
let lower = 0
let upper = 0
let middle = 0
let common = 0
let common_lower = 0
let common_upper = 0
let step = 0
let ugf = 0
let crossed = 0
let gm = 0
let flat = 0
save v(op) v(on) v(inp) v(inn) i(vout_p) i(vout_n)

* one search for each output swing, op - on = 2 swing
let s = 0
while s < 3
  let swing = swings[s]
  alter @voffset_a[dc] = swing
  alter @voffset_b[dc] = swing

  * bisection on the sinks' gate for an output common mode of vcm
  * the level goes to alter as a vector, because $& keeps six digits and a microvolt
  * on the sinks' gate moves the outputs by tenths of a volt
  let lower = 0.2
  let upper = 1.2
  alter @vgate_level[dc] = lower
  op
  let common_lower = (v(op) + v(on))/2
  destroy $curplot
  alter @vgate_level[dc] = upper
  op
  let common_upper = (v(op) + v(on))/2
  destroy $curplot
  let step = 0
  while step < 34
    let middle = (lower + upper)/2
    alter @vgate_level[dc] = middle
    op
    let common = (v(op) + v(on))/2
    destroy $curplot
    if common gt vcm
      let lower = middle
    else
      let upper = middle
    end
    let step = step + 1
  end
  let levels[s] = (lower + upper)/2
  alter @vgate_level[dc] = levels[s]
  op
  let commons[s] = (v(op) + v(on))/2
  destroy $curplot

  ac dec 20 1 1g
  let gain = mag(v(op) - v(on))/mag(v(inp) - v(inn))
  let gains[s] = db(gain[0])
  let found[s] = (common_lower gt vcm) & (common_upper lt vcm) & (abs(commons[s] - vcm) lt 5e-3)

  * an ill-conditioned solution shows up as scatter in the flat part of the curve
  let flat = abs(db(gain[1]) - db(gain[0])) lt 0.1
  let found[s] = found[s] & flat

  * unity-gain frequency and gm at the common mode only
  if s eq 0
    let frequency_hz = real(frequency)
    let n = length(gain)
    let above = gain ge 1
    let crossing = above[0,n-2] & (above[1,n-1] eq 0)
    let index = vector(n-1)
    let k = vecmax(crossing*index)
    let crossed = vecmax(crossing)
    let k_next = k + 1
    let fraction = ln(gain[k])/(ln(gain[k]) - ln(gain[k_next]))
    let ugf = frequency_hz[k]*(frequency_hz[k_next]/frequency_hz[k])^fraction
    let gm = mag(i(vout_p)[0] - i(vout_n)[0])
  end
  destroy $curplot
  let s = s + 1
end

if found[0] & found[1] & found[2]
  let ocm_v = commons[0]
  let vcmfb_v = levels[0]
  let dc_gain_db = gains[0]
  let gain_swing_db = gains[1]
  let gain_edge_db = gains[2]
  print ocm_v vcmfb_v dc_gain_db gain_swing_db gain_edge_db
  if crossed
    let ugf_mhz = ugf/1e6
    print ugf_mhz
  else
    echo "no unity-gain crossing below 1 GHz"
  end
  let gm_us = gm*1e6
  print gm_us
else
  echo "no sink gate level gives an output common mode of vcm"
  print commons levels
end
.endc
