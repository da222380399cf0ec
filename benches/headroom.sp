chiq preamp open-loop gain against its output level

* schematics of the leaves that signoff/core.toml does not list
.include $ROOT/cells/chiq_bias.spice
.include $ROOT/cells/chiq_lpf.spice

* fixture
* The held gates get their sampled level through the lhold inductors and float at 1 Hz, as they do in a slot.
* The bench-only servo sets out within about 1 mV of vpre + offset through lservo, and the 1 F capacitor drives in at 1 Hz.
.subckt fixture vdd drive offset=0
iref vdd iref {iref}
xbias vdd 0 iref vsink vbn vbp vthreshold vcp vpre chiq_bias
csensor in 0 2p
xpreamp vdd 0 in out plate vsink vbp vcp 0 vdd chiq_preamp
lhold_sink xpreamp.sink_held vsink 1e12
lhold_cascode xpreamp.pcascode_held vcp 1e12
lhold_load xpreamp.load_held vbp 1e12
xreset vdd 0 in out plate vpre 0 vdd 0 vdd vdd 0 chiq_reset
ccomparator out 0 10f
xlpf vdd 0 out filtered vpre vdd 0 vdd 0 vdd 0 vdd 0 chiq_lpf
cfiltered filtered 0 1p
bservo servo 0 v = max(0, min(v(vdd), v(vdd) - 1 + 100*(v(out) - v(vpre) - offset)))
lservo servo in 1e12
cdrive drive in 1
.ends fixture

vdd vdd 0 {vdd}
vdrive drive 0 dc 0 ac 1

* out from vpre - 50 mV to vpre + 0.85 V
xlevel1 vdd drive fixture offset=-0.05
xlevel2 vdd drive fixture offset=0
xlevel3 vdd drive fixture offset=0.2
xlevel4 vdd drive fixture offset=0.45
xlevel5 vdd drive fixture offset=0.6
xlevel6 vdd drive fixture offset=0.65
xlevel7 vdd drive fixture offset=0.7
xlevel8 vdd drive fixture offset=0.75
xlevel9 vdd drive fixture offset=0.8
xlevel10 vdd drive fixture offset=0.85

.options gminsteps=0

.control
set num_threads=1

* levels with out at vpre
op
echo "vpre_v = $&v(xlevel2.vpre)"
echo "sink_drain_v = $&v(xlevel2.xpreamp.source)"
echo "input_v = $&v(xlevel2.in)"
echo "input_drain_v = $&v(xlevel2.xpreamp.drain)"

* gain at each level
ac lin 1 1 1
set names = ( m50 0 200 450 600 650 700 750 800 850 )
let index = 1
foreach name $names
  let gain = db(v(xlevel{$&index}.out)/v(xlevel{$&index}.in))
  echo "gain_{$name}mv_db = $&gain"
  let index = index + 1
end
.endc
.end
