ota input offset in unity feedback at the output common mode

* the ota's level, which joins its drawn leaves
.include ../cells/ota.spice
.include ota_supply.spice

* each output on the input of the other sense, so op - on is the offset at inp
xota on op op on vcmfb vbn vbp vrn vrp vcb vdda 0 ota

.control
set num_threads=1
let vcm = 0.85
let lower = 0.2
let upper = 1.2
let middle = 0
let common = 0
let step = 0
save v(op) v(on)

* bisection on the sinks' gate for an output common mode of vcm
* the level goes to alter as a vector, because $& keeps six digits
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

alter @vgate_level[dc] = (lower + upper)/2
op
let common = (v(op) + v(on))/2
let ota_offset_mv = 1000*(v(op) - v(on))
if abs(common - vcm) lt 5e-3
  print ota_offset_mv
else
  echo "no sink gate level gives an output common mode of vcm"
end
.endc
.end
