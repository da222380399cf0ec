whole channel under its controller at typical from power-up, 32 us slots from 0 to 42 fC after one lead slot
.param code = 7
.include $ROOT/benches/channel.inc

* The first valid slot follows the controller's start-up idle and its not-valid lead slot, and it carries a
* small charge, on which an error of the baseline left by the start-up shows in full.
xpulse0 in sensor_pulse q=0 n=0
xpulse1 in sensor_pulse q=5 n=1
xpulse2 in sensor_pulse q=0 n=2
xpulse3 in sensor_pulse q=20 n=3
xpulse4 in sensor_pulse q=42 n=4
xpulse5 in sensor_pulse q=35 n=5
xpulse6 in sensor_pulse q=12 n=6
xpulse7 in sensor_pulse q=28 n=7
xpulse8 in sensor_pulse q=24 n=8

.tran 20n {t0+9*slot} 0 50n

.control
set num_threads=1
save col msb valid
run
compose charges values 0 5 0 20 42 35 12 28 24
set roles = ( lead first gain_low gain_high pump check check check check )
.include $ROOT/benches/slot_readout.inc
.endc
.end
