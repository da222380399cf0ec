residue gain of the whole channel, two 32 us slots below threshold
.param code = 7
.include $ROOT/benches/channel.inc

xpulse0 in sensor_pulse q=2 n=0
xpulse1 in sensor_pulse q=20 n=1

.tran 20n {t0+2*slot}

.control
set num_threads=1
save col msb
run
compose charges values 2 20
let index = 0
foreach role gain_low gain_high
  let at = t0 + index*slot + 36*u*cycle
  meas tran column find v(col) at=$&at
  meas tran bit find v(msb) at=$&at
  let pumped = bit gt 0.85
  let charge = charges[index]
  echo "slot index=$&index role=$role charge_fc=$&charge col_v=$&column msb=$&pumped"
  let index = index + 1
end
.endc
.end
