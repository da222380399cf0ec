baseline and signal settling of every slot code, an empty and a pumped slot after one empty lead slot
.param u = 8
.param tc = 100n
.param tfirst = 1u
.param t0 = {tfirst + 2*40*u*tc}
.param qin = 35
.param txfer = {t0+(12*u+1)*tc+2n}

.include $ROOT/benches/phased_channel.inc

.tran 20n {t0+40*u*tc} 0 100n

.control
set num_threads=1
save xchannel.out xchannel.filtered pump_bit
set worst_reference = 0
set worst_clamp = 0
set worst_signal = 0
foreach code 0 1 2 3 4 5 6 7
  let u = $code + 1
  set u = "$&u"
  alterparam u = $u
  reset
  run

  * baseline drift seen by the threshold reference and by the clamp, in the empty second slot
  let empty = 1u + 40*$u*100n
  let t_refclr = empty + (12*$u - 4)*100n
  let t_arm = empty + (13*$u + 3)*100n
  let t_s1 = empty + 12*$u*100n
  let t_s2 = empty + 20*$u*100n
  let t_end = empty + (40*$u - 1)*100n
  meas tran out_refclr find v(xchannel.out) at=$&t_refclr
  meas tran out_arm find v(xchannel.out) at=$&t_arm
  meas tran empty_s1 find v(xchannel.filtered) at=$&t_s1
  meas tran empty_s2 find v(xchannel.filtered) at=$&t_s2
  meas tran empty_end find v(xchannel.filtered) at=$&t_end
  let reference_mv = abs(out_arm - out_refclr) * 1e3
  let clamp_mv = abs(empty_s2 - empty_s1) * 1e3
  set reference_mv = "$&reference_mv"
  set clamp_mv = "$&clamp_mv"

  * signal left to settle at s2 in the pumped third slot, taken against the empty slot so the leakage ramp cancels
  let pumped = empty + 40*$u*100n
  let t_s1 = pumped + 12*$u*100n
  let t_s2 = pumped + 20*$u*100n
  let t_end = pumped + (40*$u - 1)*100n
  meas tran pumped_s1 find v(xchannel.filtered) at=$&t_s1
  meas tran pumped_s2 find v(xchannel.filtered) at=$&t_s2
  meas tran pumped_end find v(xchannel.filtered) at=$&t_end
  let step_s2 = (pumped_s2 - empty_s2) - (pumped_s1 - empty_s1)
  let step_end = (pumped_end - empty_end) - (pumped_s1 - empty_s1)
  let signal_pct = 100 * abs(step_end - step_s2) / abs(step_end)

  * The 100 ns step cap lets the latch miss the comparator edge more easily than the threshold bench's 10 ns,
  * and an unpumped slot settles differently, so a slot that did not pump fails the row.
  meas tran pumped_bit find v(pump_bit) at=$&t_end
  if pumped_bit lt 0.9
    echo "code $code: the 35 fC slot did not pump"
    let signal_pct = 100
  end
  set signal_pct = "$&signal_pct"
  echo "code $code reference drift $reference_mv mV, clamp drift $clamp_mv mV, signal unsettled $signal_pct %"

  let worse = $reference_mv gt $worst_reference
  if worse
    set worst_reference = $reference_mv
  end
  let worse = $clamp_mv gt $worst_clamp
  if worse
    set worst_clamp = $clamp_mv
  end
  let worse = $signal_pct gt $worst_signal
  if worse
    set worst_signal = $signal_pct
  end
  destroy all
end
echo "reference_drift_mv = $worst_reference"
echo "clamp_drift_mv = $worst_clamp"
echo "signal_unsettled_pct = $worst_signal"
.endc
.end
