* twenty-three slots from 0 to 42 fC in 1 fC steps about the threshold, after one lead slot
.include $ROOT/benches/channel.inc

xpulse0 in sensor_pulse q=0 n=0
xpulse1 in sensor_pulse q=2 n=1
xpulse2 in sensor_pulse q=20 n=2
xpulse3 in sensor_pulse q=42 n=3
xpulse4 in sensor_pulse q=0 n=4
xpulse5 in sensor_pulse q=29.5 n=5
xpulse6 in sensor_pulse q=5 n=6
xpulse7 in sensor_pulse q=28.5 n=7
xpulse8 in sensor_pulse q=10 n=8
xpulse9 in sensor_pulse q=27.5 n=9
xpulse10 in sensor_pulse q=15 n=10
xpulse11 in sensor_pulse q=26.5 n=11
xpulse12 in sensor_pulse q=18 n=12
xpulse13 in sensor_pulse q=25.5 n=13
xpulse14 in sensor_pulse q=21 n=14
xpulse15 in sensor_pulse q=24.5 n=15
xpulse16 in sensor_pulse q=40 n=16
xpulse17 in sensor_pulse q=23.5 n=17
xpulse18 in sensor_pulse q=38 n=18
xpulse19 in sensor_pulse q=22.5 n=19
xpulse20 in sensor_pulse q=34 n=20
xpulse21 in sensor_pulse q=12 n=21
xpulse22 in sensor_pulse q=31 n=22

.tran 20n {t0+23*slot}

.control
set num_threads=1
save col msb
run
compose charges values 0 2 20 42 0 29.5 5 28.5 10 27.5 15 26.5 18 25.5 21 24.5 40 23.5 38 22.5 34 12 31
set roles = ( lead gain_low gain_high pump check check check check check check check check check check check check check check check check check check check )
.include $ROOT/benches/slot_readout.inc
.endc
