residue line of the whole channel with the pump disarmed, 32 us slots from -2 to 31 fC
.param code = 7
.include $ROOT/benches/channel.inc

* no slot pumps, so the residue runs over its whole range
.param armed = 0

xpulse0 in sensor_pulse q=0 n=0
xpulse1 in sensor_pulse q=-2 n=1
xpulse2 in sensor_pulse q=31 n=2
xpulse3 in sensor_pulse q=1 n=3
xpulse4 in sensor_pulse q=29 n=4
xpulse5 in sensor_pulse q=5 n=5
xpulse6 in sensor_pulse q=25 n=6
xpulse7 in sensor_pulse q=10 n=7
xpulse8 in sensor_pulse q=20 n=8
xpulse9 in sensor_pulse q=15 n=9

.tran 20n {t0+10*slot} 0 50n

.control
set num_threads=1
save col msb valid
run
compose charges values 0 (-2) 31 1 29 5 25 10 20 15
set roles = ( lead line line line line line line line line line )
.include $ROOT/benches/slot_readout.inc
.endc
.end
