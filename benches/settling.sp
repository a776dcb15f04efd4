* residue settling 350 ns after the start of the transfer, hold and amplify phases,
* and x against the outputs in the middle of each phase of the last idle period
.include mdac_fixture.spice

.control
set num_threads=1
save v(op) v(on) v(p1) v(p2) v(xmdac.xarray.xa) v(xmdac.xarray.xb)

* One run a sign covers a full-scale transfer, the amplify of that hold with the pairs
* crossed and digit +1 or -1, and P3's hold after they are crossed back. Each of the
* three phases is held open 2 us, so its final value is read before the next starts.
foreach digit 1 -1
  let volts = 0.78*$digit
  alterparam vd = $&volts
  alterparam digit = $digit
  alterparam stretch1 = 2u
  alterparam stretch2 = 0
  alterparam stretch3 = 2u
  alterparam stretch4 = 2u
  reset

  * the run ends 10 ns after the clk edge that closes the stretched hold, past its last read
  let stop = start+2.5*period+6u+10n
  tran 5n $&stop
  let residue = v(op) - v(on)

  * reset state
  let apart = abs(v(xmdac.xarray.xa) - v(op)) + abs(v(xmdac.xarray.xb) - v(on))
  meas tran apart_p1 find apart at=start-0.75*period
  meas tran apart_p2 find apart at=start-0.25*period
  let reset_x_mv = 1000*((apart_p1 gt apart_p2)*apart_p1 + (apart_p1 le apart_p2)*apart_p2)
  echo "reset_x_mv = $&reset_x_mv"

  * transfer, printed apart since the charge that counts is held in the next phase
  meas tran transfer_start when v(p2)=0.9 rise=1 from=start-50n
  meas tran transfer_early find residue at=transfer_start+350n
  meas tran transfer_late find residue at=transfer_start+period/2+2u-40n
  let error = (transfer_early - transfer_late)*1000
  echo "transfer_error_mv = $&error"

  * amplify from the full-scale hold, the ota's outputs stepping by the residue and twice the held value
  meas tran amplify_start when v(p2)=0.9 rise=2 from=start-50n
  meas tran amplify_early find residue at=amplify_start+350n
  meas tran amplify_late find residue at=amplify_start+period/2+2u-40n
  let error = (amplify_early - amplify_late)*1000
  echo "error_mv = $&error"
  echo "amplify_error_mv = $&error"
  echo "amplify_final_v = $&amplify_late"

  * second hold, the ota's outputs starting twice the residue away with Cs on them
  meas tran hold_start when v(p1)=0.9 rise=3 from=start-50n
  meas tran hold_early find residue at=hold_start+350n
  meas tran hold_late find residue at=hold_start+period/2+2u-40n
  let error = (hold_early - hold_late)*1000
  echo "error_mv = $&error"
  echo "hold_error_mv = $&error"
end
.endc
.end
