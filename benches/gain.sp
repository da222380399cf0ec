residue gain of the whole channel, two 32 us slots below threshold after one lead slot
.param code = 7
.include $ROOT/benches/channel.inc

* The first slot after the idle reads about 11 mV high at col and the controller marks it not valid, so a lead
* slot comes first.
xpulse0 in sensor_pulse q=0 n=0
xpulse1 in sensor_pulse q=2 n=1
xpulse2 in sensor_pulse q=20 n=2

.tran 20n {t0+3*slot} 0 50n

.control
set num_threads=1
save col msb valid
run
compose charges values 0 2 20
set roles = ( lead gain_low gain_high )
.include $ROOT/benches/slot_readout.inc
.endc
.end
