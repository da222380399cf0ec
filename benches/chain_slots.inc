* thirteen slots over 0 to 42 fC, five of them between 24.5 and 29.5 fC about the threshold, after one lead slot
.include $ROOT/benches/channel.inc

xpulse0 in sensor_pulse q=0 n=0
xpulse1 in sensor_pulse q=2 n=1
xpulse2 in sensor_pulse q=20 n=2
xpulse3 in sensor_pulse q=42 n=3
xpulse4 in sensor_pulse q=29.5 n=4
xpulse5 in sensor_pulse q=5 n=5
xpulse6 in sensor_pulse q=27.5 n=6
xpulse7 in sensor_pulse q=10 n=7
xpulse8 in sensor_pulse q=26.5 n=8
xpulse9 in sensor_pulse q=35 n=9
xpulse10 in sensor_pulse q=25.5 n=10
xpulse11 in sensor_pulse q=15 n=11
xpulse12 in sensor_pulse q=24.5 n=12

.tran 20n {t0+13*slot} 0 50n

.control
set num_threads=1
save col msb valid
run
compose charges values 0 2 20 42 29.5 5 27.5 10 26.5 35 25.5 15 24.5
set roles = ( lead gain_low gain_high pump check check check check check check check check check )
.include $ROOT/benches/slot_readout.inc
.endc
