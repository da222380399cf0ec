chiq preamp open-loop gain at the top of the swing
.include $ROOT/benches/loop_fixture.inc

* out levels about 29 and 31 fC over vpre, which lie at 0.55 to 0.81 V for the corners' Cf, and at vpre + 0.85 V
* at code 7 and code 0. At 1.7 V the stack saturates at vpre + 0.85 V, so these fixtures give the open-loop gain
* only, at 1 Hz.
x8 vdd vt it vdd 0 fixture offset=0.5
x9 vdd vt it vdd 0 fixture offset=0.55
x10 vdd vt it vdd 0 fixture offset=0.6
x11 vdd vt it vdd 0 fixture offset=0.65
x12 vdd vt it vdd 0 fixture offset=0.7
x13 vdd vt it vdd 0 fixture offset=0.75
x14 vdd vt it vdd 0 fixture offset=0.8
x5 vdd vt it vdd 0 fixture offset=0.85
x6 vdd vt it 0 vdd fixture offset=0.85
xprobe_feedback probe_feedback 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
vprobe_feedback probe_feedback 0 dc 0 ac 1

* source stepping, as in the loop bench
.options gminsteps=0

.control
set num_threads=1
ac dec 1 1 10
let gain5 = db(v(x5.out)/v(x5.in))
let gain6 = db(v(x6.out)/v(x6.in))
let gain_high = gain5[0]
if gain6[0] < gain_high
  let gain_high = gain6[0]
end
echo "gain_high_db = $&gain_high"

* gain at the outputs of 29 and 31 fC for the corner's Cf, between the two fixtures around each level
* A level outside the ladder prints no figure, so its row fails rather than reads a gain from the wrong place.
let feedback = abs(i(vprobe_feedback)[0]) / (2 * pi * real(frequency[0]))
let cf_ff = feedback * 1e15
echo "cf_ff = $&cf_ff"
let gain8 = db(v(x8.out)/v(x8.in))
let gain9 = db(v(x9.out)/v(x9.in))
let gain10 = db(v(x10.out)/v(x10.in))
let gain11 = db(v(x11.out)/v(x11.in))
let gain12 = db(v(x12.out)/v(x12.in))
let gain13 = db(v(x13.out)/v(x13.in))
let gain14 = db(v(x14.out)/v(x14.in))
let ladder = vector(8)
let ladder[0] = real(gain8[0])
let ladder[1] = real(gain9[0])
let ladder[2] = real(gain10[0])
let ladder[3] = real(gain11[0])
let ladder[4] = real(gain12[0])
let ladder[5] = real(gain13[0])
let ladder[6] = real(gain14[0])
let ladder[7] = real(gain5[0])
foreach charge 29 31
  let level = $charge * 1e-15 / feedback
  echo "level{$charge}_v = $&level"
  let step = floor((level - 0.5) / 0.05)
  let inside = (step ge 0) and (step lt 7)
  if inside
    let below = ladder[step]
    let above = ladder[step + 1]
    let gain_level = below + (level - 0.5 - 0.05 * step) / 0.05 * (above - below)
    echo "gain_{$charge}fc_db = $&gain_level"
  end
end
.endc
.end
