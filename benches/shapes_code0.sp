whole channel under its controller, 4 us slots with charge that arrives in 10 ns or in two parts inside arm
.param code = 0
.include $ROOT/benches/channel.inc

* the whole charge in 10 ns
.subckt sensor_fast in q=0 n=0
isignal in 0 pulse(0 {q*1e-15/10n} {txfer+n*slot} 1n 1n 9n 1)
.ends sensor_fast

* half at xfer and half 150 ns later, both before arm falls 300 ns after xfer
.subckt sensor_split in q=0 n=0
ifirst in 0 pulse(0 {q*0.5e-15/50n} {txfer+n*slot} 1n 1n 49n 1)
isecond in 0 pulse(0 {q*0.5e-15/50n} {txfer+n*slot+150n} 1n 1n 49n 1)
.ends sensor_split

* calibration with the bench's 100 ns pulse
xpulse0 in sensor_pulse q=0 n=0
xpulse1 in sensor_pulse q=2 n=1
xpulse2 in sensor_pulse q=20 n=2
xpulse3 in sensor_pulse q=42 n=3

* shaped charges
xfast4 in sensor_fast q=10 n=4
xfast5 in sensor_fast q=27.5 n=5
xfast6 in sensor_fast q=35 n=6
xfast7 in sensor_fast q=42 n=7
xsplit8 in sensor_split q=10 n=8
xsplit9 in sensor_split q=27.5 n=9
xsplit10 in sensor_split q=35 n=10
xsplit11 in sensor_split q=42 n=11

.tran 20n {t0+12*slot}

.control
set num_threads=1
save col msb valid
run
compose charges values 0 2 20 42 10 27.5 35 42 10 27.5 35 42
set roles = ( lead gain_low gain_high pump check check check check check check check check )
.include $ROOT/benches/slot_readout.inc
.endc
.end
