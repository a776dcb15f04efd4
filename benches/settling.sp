* residue settling 350 ns after the start of the transfer, hold and amplify phases,
* and x against the outputs in the middle of each phase of the last idle period
.include mdac_fixture.spice

.control
set num_threads=1
save v(op) v(on) v(p1) v(p2) v(xmdac.xa) v(xmdac.xb)
let worst = 0
* each run stops 20 ns past the end of its stretched phase, where the late value is read

* transfer after a full-scale step of either sign, printed apart since the charge that counts is held in the next phase
foreach volts 0.78 -0.78
  alterparam vd = $volts
  alterparam stretch1 = 2u
  alterparam stretch2 = 0
  alterparam stretch3 = 0
  alterparam stretch4 = 0
  reset
  let stop = start+period+2u+20n
  tran 5n $&stop
  let residue = v(op) - v(on)
  let apart = abs(v(xmdac.xa) - v(op)) + abs(v(xmdac.xb) - v(on))
  meas tran apart_p1 find apart at=start-0.75*period
  meas tran apart_p2 find apart at=start-0.25*period
  let reset_x_mv = 1000*((apart_p1 gt apart_p2)*apart_p1 + (apart_p1 le apart_p2)*apart_p2)
  echo "reset_x_mv = $&reset_x_mv"
  meas tran phase when v(p2)=0.9 rise=1 from=start-50n
  meas tran early find residue at=phase+350n
  meas tran late find residue at=phase+period/2+2u-40n
  let error = (early - late)*1000
  echo "transfer_error_mv = $&error"
end

* second hold, after the pairs are crossed back from a full-scale amplify, so the
* ota's outputs start twice the residue away and Cs loads them
foreach digit 1 -1
  let volts = 0.78*$digit
  alterparam vd = $&volts
  alterparam digit = $digit
  alterparam stretch1 = 0
  alterparam stretch2 = 0
  alterparam stretch3 = 0
  alterparam stretch4 = 2u
  reset
  let stop = start+2.5*period+2u+20n
  tran 5n $&stop
  let residue = v(op) - v(on)
  let apart = abs(v(xmdac.xa) - v(op)) + abs(v(xmdac.xb) - v(on))
  meas tran apart_p1 find apart at=start-0.75*period
  meas tran apart_p2 find apart at=start-0.25*period
  let reset_x_mv = 1000*((apart_p1 gt apart_p2)*apart_p1 + (apart_p1 le apart_p2)*apart_p2)
  echo "reset_x_mv = $&reset_x_mv"
  meas tran phase when v(p1)=0.9 rise=3 from=start-50n
  meas tran early find residue at=phase+350n
  meas tran late find residue at=phase+period/2+2u-40n
  let error = (early - late)*1000
  echo "error_mv = $&error"
  echo "hold_error_mv = $&error"
end

* amplify from a full-scale hold with the pairs crossed, so the ota's outputs
* step by the residue and twice the held value
foreach digit 1 -1
  let volts = 0.78*$digit
  alterparam vd = $&volts
  alterparam digit = $digit
  alterparam stretch1 = 0
  alterparam stretch2 = 0
  alterparam stretch3 = 2u
  alterparam stretch4 = 0
  reset
  let stop = start+2*period+2u+20n
  tran 5n $&stop
  let residue = v(op) - v(on)
  let apart = abs(v(xmdac.xa) - v(op)) + abs(v(xmdac.xb) - v(on))
  meas tran apart_p1 find apart at=start-0.75*period
  meas tran apart_p2 find apart at=start-0.25*period
  let reset_x_mv = 1000*((apart_p1 gt apart_p2)*apart_p1 + (apart_p1 le apart_p2)*apart_p2)
  echo "reset_x_mv = $&reset_x_mv"
  meas tran phase when v(p2)=0.9 rise=2 from=start-50n
  meas tran early find residue at=phase+350n
  meas tran late find residue at=phase+period/2+2u-40n
  let error = (early - late)*1000
  echo "error_mv = $&error"
  echo "amplify_error_mv = $&error"
  echo "amplify_final_v = $&late"
end
.endc
.end
