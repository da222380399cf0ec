chiq preamp loop gain in acquisition

* schematics of the leaves that signoff/core.toml does not list
.include $ROOT/cells/chiq_bias.spice
.include $ROOT/cells/chiq_lpf.spice
.include $ROOT/cells/chiq_cds.spice

* fixture
* The preamp holds its sink, pmos cascode and booster load gates through the slot, so the lhold inductors
* give the held gates their sampled dc level and are open at every frequency of interest.
* The bench-only servo (bservo, lservo) sets the operating point with out held at vpre + offset. Its sense path
* is filtered at 1e-9 Hz and lservo is an open circuit above a fraction of a Hz, so it takes no part in the ac loop.
* Its gain of 100 leaves out about 1 mV off its level, where a gain of 1000 made source stepping fail at ss_cold
* in the sign-off's compatibility mode and the operating point came from ngspice's transient fallback.
* evi and gii inject the loop-gain test signals on the fb side of out (general Middlebrook method).
.subckt fixture vdd vt it tau tau_b offset=0
iref vdd iref {iref}
xbias vdd 0 iref vsink vbn vbp vthreshold vcp vpre chiq_bias

csensor in 0 2p
isensor in 0 {ileak}
xpump in bottom sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
vagnd bottom 0 0

xpreamp vdd 0 in out plate vsink vbp vcp 0 vdd chiq_preamp
lhold_sink xpreamp.sink_held vsink 1e12
lhold_cascode xpreamp.pcascode_held vcp 1e12
lhold_load xpreamp.load_held vbp 1e12
xreset vdd 0 in return plate vpre 0 vdd 0 vdd vdd 0 chiq_reset

vsense out forward 0
evi return forward vt 0 1
gii 0 return it 0 1

ccomparator out 0 10f
cwire_out out 0 15f
xlpf vdd 0 out filtered vpre vdd 0 tau tau_b tau tau_b tau tau_b chiq_lpf
xcds vdd 0 filtered col vbp 0 vdd vdd 0 vdd 0 tau tau_b chiq_cds
ccolumn col 0 2p

esense error 0 out vpre 1
rsense error sensed 1e9
csense sensed 0 1
voffset target 0 {offset}
bservo drive 0 v = max(0, min(v(vdd), v(vdd) - 1 + 100*(v(sensed) - v(target))))
lservo drive in 1e12
.ends fixture

* fb gate alone with its out side held at vpre + offset and a test current into its plate side
.subckt gate vdd offset=0
iref vdd iref {iref}
xbias vdd 0 iref vsink vbn vbp vthreshold vcp vpre chiq_bias
blevel level 0 v = v(vpre) + offset
xreset vdd 0 level level plate vpre 0 vdd 0 vdd vdd 0 chiq_reset
itest 0 plate dc 0 ac 1
.ends gate

* supplies and test sources
vdd vdd 0 {vdd}
vt vt 0 dc 0 ac 1
vit it 0 dc 0 ac 0

* out levels against vpre, filter at code 7 and code 0
* The two fixtures at vpre + 0.85 V give the open-loop gain only, because at 1.7 V the stack saturates there
* and the loop has no crossover to measure.
x1 vdd vt it vdd 0 fixture offset=0
x2 vdd vt it 0 vdd fixture offset=0
x3 vdd vt it vdd 0 fixture offset=-0.05
x4 vdd vt it 0 vdd fixture offset=-0.05
x5 vdd vt it vdd 0 fixture offset=0.85
x6 vdd vt it 0 vdd fixture offset=0.85
x7 vdd vt it 0 vdd fixture offset=0.45

* fb gate at the bottom, middle and top of the swing
xgate1 vdd gate offset=0
xgate2 vdd gate offset=0.45
xgate3 vdd gate offset=0.85

* out levels about 29 and 31 fC over vpre, which lie at 0.55 to 0.81 V for the corners' Cf, with x5 at 0.85 V
x8 vdd vt it vdd 0 fixture offset=0.5
x9 vdd vt it vdd 0 fixture offset=0.55
x10 vdd vt it vdd 0 fixture offset=0.6
x11 vdd vt it vdd 0 fixture offset=0.65
x12 vdd vt it vdd 0 fixture offset=0.7
x13 vdd vt it vdd 0 fixture offset=0.75
x14 vdd vt it vdd 0 fixture offset=0.8
xprobe_feedback probe_feedback 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
vprobe_feedback probe_feedback 0 dc 0 ac 1

* Direct Newton fails on the fourteen servoed fixtures and gmin stepping took a minute and a half an
* operating point, so source stepping takes over, which is a fifth quicker. Each ac sweep finds its own
* operating point, so none is run apart.
.options gminsteps=0

.control
set num_threads=1

* voltage injection
ac dec 20 1 10g

* fb gate pole with a nominal Cf
let gate_ohm = abs(v(xgate1.plate)[0])
foreach k 2 3
  let resistance = abs(v(xgate{$k}.plate)[0])
  if resistance > gate_ohm
    let gate_ohm = resistance
  end
end
let fb_pole_mhz = 1/(2*pi*gate_ohm*45e-15)/1e6
echo "fb_pole_mhz = $&fb_pole_mhz"
let tv1 = -v(x1.out)/v(x1.return)
let gain1 = db(v(x1.out)/v(x1.in))
let tv2 = -v(x2.out)/v(x2.return)
let gain2 = db(v(x2.out)/v(x2.in))
let tv3 = -v(x3.out)/v(x3.return)
let gain3 = db(v(x3.out)/v(x3.in))
let tv4 = -v(x4.out)/v(x4.return)
let gain4 = db(v(x4.out)/v(x4.in))
let tv5 = -v(x5.out)/v(x5.return)
let gain5 = db(v(x5.out)/v(x5.in))
let tv6 = -v(x6.out)/v(x6.return)
let gain6 = db(v(x6.out)/v(x6.in))
let gain8 = db(v(x8.out)/v(x8.in))
let gain9 = db(v(x9.out)/v(x9.in))
let gain10 = db(v(x10.out)/v(x10.in))
let gain11 = db(v(x11.out)/v(x11.in))
let gain12 = db(v(x12.out)/v(x12.in))
let gain13 = db(v(x13.out)/v(x13.in))
let gain14 = db(v(x14.out)/v(x14.in))
let tv7 = -v(x7.out)/v(x7.return)

* current injection
* A second ac sweep after the first failed source stepping at ss_cold in the sign-off's compatibility mode and
* took its operating point from the transient fallback, which differed from the first sweep's. reset lets
* it start as the first did.
reset
alter vt acmag=0
alter vit acmag=1
ac dec 20 1 10g
let ti1 = -i(v.x1.vsense)/(i(v.x1.vsense) + 1)
let loop1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let mag1 = abs(loop1)
let phase1 = 180/pi*cph(loop1)
meas ac ugf1 when mag1=1 fall=last
meas ac phase_ugf1 find phase1 at=ugf1
let pm1 = 180 + phase_ugf1
echo "fixture 1: pm {$&pm1} ugf {$&ugf1}"
let ti2 = -i(v.x2.vsense)/(i(v.x2.vsense) + 1)
let loop2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let mag2 = abs(loop2)
let phase2 = 180/pi*cph(loop2)
meas ac ugf2 when mag2=1 fall=last
meas ac phase_ugf2 find phase2 at=ugf2
let pm2 = 180 + phase_ugf2
echo "fixture 2: pm {$&pm2} ugf {$&ugf2}"
let ti3 = -i(v.x3.vsense)/(i(v.x3.vsense) + 1)
let loop3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let mag3 = abs(loop3)
let phase3 = 180/pi*cph(loop3)
meas ac ugf3 when mag3=1 fall=last
meas ac phase_ugf3 find phase3 at=ugf3
let pm3 = 180 + phase_ugf3
echo "fixture 3: pm {$&pm3} ugf {$&ugf3}"
let ti4 = -i(v.x4.vsense)/(i(v.x4.vsense) + 1)
let loop4 = (ac1.tv4*ti4 - 1)/(ac1.tv4 + ti4 + 2)
let mag4 = abs(loop4)
let phase4 = 180/pi*cph(loop4)
meas ac ugf4 when mag4=1 fall=last
meas ac phase_ugf4 find phase4 at=ugf4
let pm4 = 180 + phase_ugf4
echo "fixture 4: pm {$&pm4} ugf {$&ugf4}"
let ti7 = -i(v.x7.vsense)/(i(v.x7.vsense) + 1)
let loop7 = (ac1.tv7*ti7 - 1)/(ac1.tv7 + ti7 + 2)
let mag7 = abs(loop7)
let phase7 = 180/pi*cph(loop7)
meas ac ugf7 when mag7=1 fall=last
meas ac phase_ugf7 find phase7 at=ugf7
let pm7 = 180 + phase_ugf7
echo "fixture 7: pm {$&pm7} ugf {$&ugf7}"

* figures
let pm = vecmin(pm1)
if pm2 < pm
  let pm = pm2
end
if pm3 < pm
  let pm = pm3
end
if pm4 < pm
  let pm = pm4
end
if pm7 < pm
  let pm = pm7
end
let ugf = ugf1
foreach k 2 3 4 7
  if ugf$k > ugf
    let ugf = ugf$k
  end
end
let gain_low = ac1.gain3[0]
if ac1.gain4[0] < gain_low
  let gain_low = ac1.gain4[0]
end
let gain_high = ac1.gain5[0]
if ac1.gain6[0] < gain_high
  let gain_high = ac1.gain6[0]
end
let zout = abs(v(x2.out))
meas ac rout find zout at=10k
let rout_kohm = rout/1e3
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "gain_low_db = $&gain_low"
echo "gain_high_db = $&gain_high"
echo "rout_kohm = $&rout_kohm"

* gain at the outputs of 29 and 31 fC for the corner's Cf, between the two fixtures around each level
* A level outside the ladder prints no figure, so its row fails rather than reads a gain from the wrong place.
let feedback = abs(ac1.i(vprobe_feedback)[0]) / (2 * pi * real(ac1.frequency[0]))
let cf_ff = feedback * 1e15
echo "cf_ff = $&cf_ff"
let ladder = vector(8)
let ladder[0] = real(ac1.gain8[0])
let ladder[1] = real(ac1.gain9[0])
let ladder[2] = real(ac1.gain10[0])
let ladder[3] = real(ac1.gain11[0])
let ladder[4] = real(ac1.gain12[0])
let ladder[5] = real(ac1.gain13[0])
let ladder[6] = real(ac1.gain14[0])
let ladder[7] = real(ac1.gain5[0])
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
