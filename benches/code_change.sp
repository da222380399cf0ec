whole channel under its controller through changes of slot code from 0 to 1, 1 to 0 and 0 to 7
.include $ROOT/benches/whole_channel.inc

* Slots in cycles from t0: code 0 at 0, 40, 80 and 120, code 1 at 160, 240, 320, 400 and 480, code 0 at 560
* and 600, code 7 at 640, 960, 1280, 1600 and 1920. slot_sel changes in the middle of the slot before each
* change, and the controller takes the new code at the next slot start.
vselect2 slot_sel2 0 pwl(0 0 {t0+620.5*tc} 0 {t0+620.5*tc+1n} {vdd})
vselect1 slot_sel1 0 pwl(0 0 {t0+620.5*tc} 0 {t0+620.5*tc+1n} {vdd})
vselect0 slot_sel0 0 pwl(0 0 {t0+140.5*tc} 0 {t0+140.5*tc+1n} {vdd} {t0+520.5*tc} {vdd} {t0+520.5*tc+1n} 0
+ {t0+620.5*tc} 0 {t0+620.5*tc+1n} {vdd})

* charge at xfer of the slot that starts at cycle start with u = code + 1
.subckt sensor_pulse in q=0 start=0 u=1
isignal in 0 pulse(0 {q*1e-15/100n} {t0+(start+12*u+1)*tc+3n} 1n 1n 99n 1)
.ends sensor_pulse

* code 0, its line and pump height after the lead slot
xpulse0 in sensor_pulse q=0 start=0 u=1
xpulse1 in sensor_pulse q=35 start=40 u=1
xpulse2 in sensor_pulse q=0 start=80 u=1
xpulse3 in sensor_pulse q=20 start=120 u=1

* code 1, a pumped and an empty slot after the change, then its line and pump height
xpulse4 in sensor_pulse q=35 start=160 u=2
xpulse5 in sensor_pulse q=0 start=240 u=2
xpulse6 in sensor_pulse q=0 start=320 u=2
xpulse7 in sensor_pulse q=20 start=400 u=2
xpulse8 in sensor_pulse q=35 start=480 u=2

* back to code 0
xpulse9 in sensor_pulse q=35 start=560 u=1
xpulse10 in sensor_pulse q=0 start=600 u=1

* code 7 as code 1
xpulse11 in sensor_pulse q=35 start=640 u=8
xpulse12 in sensor_pulse q=0 start=960 u=8
xpulse13 in sensor_pulse q=0 start=1280 u=8
xpulse14 in sensor_pulse q=20 start=1600 u=8
xpulse15 in sensor_pulse q=35 start=1920 u=8

.tran 20n {t0+(1920+37*8)*tc} 0 50n

.control
set num_threads=1
save col msb valid
run
compose charges values 0 35 0 20 35 0 0 20 35 35 0 35 0 0 20 35
compose codes values 0 0 0 0 1 1 1 1 1 0 0 7 7 7 7 7
compose cycles values 0 40 80 120 160 240 320 400 480 560 600 640 960 1280 1600 1920
let starts = t0 + cycles*cycle
set roles = ( lead pump gain_low gain_high change after_change gain_low gain_high pump change after_change change after_change gain_low gain_high pump )
.include $ROOT/benches/slot_lines.inc
.endc
.end
