chiq preamp loop gain in acquisition
.include $ROOT/benches/loop_fixture.inc

* fb gate alone with its out side held at vpre + offset and a test current into its plate side
.subckt gate vdd offset=0
iref vdd iref {iref}
xbias vdd 0 iref vsink vbn vbp vthreshold vcp vpre chiq_bias
blevel level 0 v = v(vpre) + offset
xreset vdd 0 level level plate vpre 0 vdd 0 vdd vdd 0 chiq_reset
itest 0 plate dc 0 ac 1
.ends gate

* out levels against vpre, filter at code 7 and code 0
x1 vdd vt it vdd 0 fixture offset=0
x2 vdd vt it 0 vdd fixture offset=0
x3 vdd vt it vdd 0 fixture offset=-0.05
x4 vdd vt it 0 vdd fixture offset=-0.05
x7 vdd vt it 0 vdd fixture offset=0.45

* fb gate at the bottom, middle and top of the swing
xgate1 vdd gate offset=0
xgate2 vdd gate offset=0.45
xgate3 vdd gate offset=0.85

* Direct Newton fails on the servoed fixtures and gmin stepping took a minute and a half an operating point,
* so source stepping takes over, which is a fifth quicker. Each ac sweep finds its own operating point, so
* none is run apart.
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
let zout = abs(v(x2.out))
meas ac rout find zout at=10k
let rout_kohm = rout/1e3
echo "pm_deg = $&pm"
echo "ugf_hz = $&ugf"
echo "gain_low_db = $&gain_low"
echo "rout_kohm = $&rout_kohm"

.endc
.end
