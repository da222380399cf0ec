whole channel under its controller, an empty 4 us slot after a full-scale slot against one after an empty slot
.param code = 0
.include $ROOT/benches/channel.inc

* the gain slots frame the pair, and the 42 fC slot pumps
xpulse0 in sensor_pulse q=0 n=0
xpulse1 in sensor_pulse q=0 n=1
xpulse2 in sensor_pulse q=0 n=2
xpulse3 in sensor_pulse q=42 n=3
xpulse4 in sensor_pulse q=0 n=4
xpulse5 in sensor_pulse q=20 n=5

.tran 20n {t0+6*slot} 0 50n

.control
set num_threads=1
save col msb valid
run
compose charges values 0 0 0 42 0 20
set roles = ( lead gain_low after_empty full after_full gain_high )
.include $ROOT/benches/slot_readout.inc
.endc
.end
