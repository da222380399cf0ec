chiq comparator and pump block bench

* sense ramp, set between runs
.param vbase = 0.45
.param vstep = 0.45
.param vtop = 1.35
.param vend = 0.45
.param tstep = 1.3u

* supplies and bias
* Unit diodes stand in for chiq_bias, so I_th carries the spread of a single vbp unit.
vsup vdd 0 {vdd}
vmeas vdd vdd_cmp 0
ibn vdd vbn {iref/2}
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 {iref/2}
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference phases, 100 ns cycles with u = 1
vrefclr clr_in 0 pwl(0 0 700n 0 701n {vdd} 800n {vdd} 801n 0)
vrefchg chg_in 0 pwl(0 0 800n 0 801n {vdd} 1200n {vdd} 1201n 0)
xbclr clr_in 0 0 vdd vdd refclr sky130_fd_sc_hd__buf_2
xiclr clr_in 0 0 vdd vdd refclr_b sky130_fd_sc_hd__inv_2
xbchg chg_in 0 0 vdd vdd refchg sky130_fd_sc_hd__buf_2
xichg chg_in 0 0 vdd vdd refchg_b sky130_fd_sc_hd__inv_2

* preamp output stand-in, 60 kOhm closed-loop output resistance
vsense sense_in 0 pwl(0 {vbase} {tstep} {vbase} {tstep+10n} {vstep} {tstep+1.2u} {vtop} {tstep+1.3u} {vtop} {tstep+3.7u} {vend})
rsense sense_in sense 60k

* comparator with the and2 input of the pump clock as its load
vpark park 0 {vbase}
xdut vdd_cmp 0 sense vbn vbp refclr refclr_b refchg refchg_b trip park 0 chiq_comparator
xand trip vdd 0 0 vdd vdd and_out sky130_fd_sc_hd__and2_1

* feedback capacitor unit at this corner
vcf cf_top 0 pwl(0 0 100n 0 101n 1)
xcf cf_top 0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* pump onto a held input
vhold held 0 0.9
vagnd agnd 0 0
vpmp vpump 0 {vpump}
vq q_in 0 pwl(0 0 300n 0 301n {vdd})
xbq q_in 0 0 vdd vdd q sky130_fd_sc_hd__buf_2
xiq q_in 0 0 vdd vdd q_b sky130_fd_sc_hd__inv_2
xpump vdd 0 held agnd vpump q q_b chiq_pump

.control
set num_threads=1
save v(sense) v(sense_in) v(trip) v(xdut.vr) i(vmeas) i(vcf) i(vhold) v(vdd) v(vpump)

* coarse ramp
tran 0.5n 5u
meas tran vsup find v(vdd) at=100n
let half = vsup/2
set half = $&half
meas tran qcf integ i(vcf) from=50n to=300n
meas tran qpump integ i(vhold) from=250n to=600n
meas tran vp find v(vpump) at=100n
meas tran baseline find v(sense) at=1250n
meas tran vrset find v(xdut.vr) at=1250n
meas tran tcoarse when v(trip)=$half rise=1 td=1.3u
meas tran vcoarse find v(sense_in) at=$&tcoarse
let cf = abs(qcf)
let pump = qpump
let dvr = vrset - baseline
set baseline = $&baseline
set vrset = $&vrset

* slow ramp through the trip point
* The trip edge kicks sense through the input pair, so the trip level is read at the source.
let level = vrset - 0.04
alterparam vstep = $&level
let level = vrset + 0.03
alterparam vtop = $&level
let level = vrset - 0.1
alterparam vend = $&level
reset
tran 0.5n 5u
meas tran trise when v(trip)=$half rise=1 td=1.3u
meas tran tfall when v(trip)=$half fall=1 td=2.6u
meas tran vrise find v(sense_in) at=$&trise
meas tran vfall find v(sense_in) at=$&tfall
meas tran idle avg i(vmeas) from=1000n to=1200n
meas tran tripped avg i(vmeas) from=2550n to=2600n
let threshold = (vrise - $baseline) * tran1.cf
let hysteresis = vrise - vfall
set vrise = $&vrise

* overdrive step at the end of the reference hold
alterparam tstep = 2.5u
let level = vrise + 0.01
alterparam vstep = $&level
alterparam vtop = $&level
alterparam vend = $&level
reset
tran 0.5n 3u
meas tran vrhold find v(xdut.vr) at=2490n
meas tran tcross when v(sense)=$vrise rise=1 td=2.4u
meas tran ttrip when v(trip)=$half rise=1 td=2.4u
let droop = vrhold - $vrset
let delay = ttrip - tcross

* figures
let dvr_v = tran1.dvr
let cf_ff = tran1.cf * 1e15
let threshold_fc = tran2.threshold * 1e15
let hysteresis_mv = tran2.hysteresis * 1e3
let trip_delay_ns = delay * 1e9
let idle_ua = tran2.idle * 1e6
let tripped_ua = tran2.tripped * 1e6
let droop_mv = droop * 1e3
let pump_fc = tran1.pump * 1e15
let cp_ff = pump_fc / tran1.vp
echo "baseline_v = $baseline"
echo "dvr_v = $&dvr_v"
echo "cf_ff = $&cf_ff"
echo "threshold_fc = $&threshold_fc"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_delay_ns = $&trip_delay_ns"
echo "comparator_idle_ua = $&idle_ua"
echo "comparator_tripped_ua = $&tripped_ua"
echo "vr_droop_mv = $&droop_mv"
echo "pump_fc = $&pump_fc"
echo "cp_ff = $&cp_ff"
.endc
.end
