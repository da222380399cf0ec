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
set roles = ( gain_low gain_high )
.include $ROOT/benches/slot_readout.inc
.endc
.end
