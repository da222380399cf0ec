chiq preamp reset phase at slot code 0

* timing
.param tc = 100n
.param rst_end = 2
.param edge = 1n
.param slot = {40*tc}

* The idle case releases the first rst. The pumped case idles until tfirst, runs a 42 fC slot whose pump
* fires after the charge and returns as the next slot's rst rises, and releases that slot's rst.
.param pumped = 0
.param tfirst = 0
.param txfer = {tfirst+13*tc+3n}
.param tpump = {txfer+100n}
.param tnext = {tfirst+slot}

* sequence
vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} {tfirst+rst_end*tc} {vdd} {tfirst+rst_end*tc+edge} 0
+ {tnext} 0 {tnext+edge} {vdd} {tnext+rst_end*tc} {vdd} {tnext+rst_end*tc+edge} 0)
vpre pre 0 pwl(0 {vdd} {tfirst+(rst_end+1)*tc} {vdd} {tfirst+(rst_end+1)*tc+edge} 0
+ {tnext+tc} 0 {tnext+tc+edge} {vdd} {tnext+(rst_end+1)*tc} {vdd} {tnext+(rst_end+1)*tc+edge} 0)
vfb fb 0 pwl(0 0 {tfirst+(rst_end+2)*tc} 0 {tfirst+(rst_end+2)*tc+edge} {vdd}
+ {tnext} {vdd} {tnext+edge} 0 {tnext+(rst_end+2)*tc} 0 {tnext+(rst_end+2)*tc+edge} {vdd})
vq q 0 pwl(0 0 {tpump} 0 {tpump+edge} {vdd*pumped} {tnext} {vdd*pumped} {tnext+edge} 0)

* switch drivers
xbuf_rst rst 0 0 vdd vdd rst_t sky130_fd_sc_hd__buf_2
xinv_rst rst_t 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_1
xbuf_pre pre 0 0 vdd vdd pre_t sky130_fd_sc_hd__buf_2
xinv_pre pre_t 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_1
xbuf_fb fb 0 0 vdd vdd fb_t sky130_fd_sc_hd__buf_2
xinv_fb fb_t 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1
xbuf_q q 0 0 vdd vdd q_t sky130_fd_sc_hd__buf_2
xinv_q q_t 0 0 vdd vdd q_b sky130_fd_sc_hd__inv_1

* schematics of the leaves that signoff/core.toml does not list
.include $ROOT/cells/chiq_bias.spice
.include $ROOT/cells/chiq_lpf.spice
.include $ROOT/cells/chiq_cds.spice

* channel front end
iref vdd iref {iref}
xbias vdd 0 iref vsink vbn vbp vthreshold vcp vpre chiq_bias
csensor in 0 2p
isensor in 0 {ileak}
isignal in 0 pulse(0 {pumped*42e-15/100n} {txfer} 1n 1n 99n 1)
xpump vdd 0 in 0 vpump q_t q_b chiq_pump
vpump vpump 0 {vpump}
xpreamp vdd 0 in out plate vsink vbp vcp rst_t rst_b chiq_preamp
xreset vdd 0 in out plate vpre rst_t rst_b pre_t pre_b fb_t fb_b chiq_reset

* output loads
ccomparator out 0 10f
cwire_out out 0 15f
xlpf vdd 0 out filtered vpre fb_t fb_b 0 vdd 0 vdd 0 vdd chiq_lpf
xcds vdd 0 filtered col vbp vdd 0 vdd 0 vdd 0 vdd 0 vdd chiq_cds
ccolumn col 0 2p

* reset loop under test
* A copy held in the rst state, with evi and gii injecting the loop-gain test signals between out and the rst gate.
.subckt held vdd vt it
iref vdd iref {iref}
xbias vdd 0 iref vsink vbn vbp vthreshold vcp vpre chiq_bias
csensor in 0 2p
isensor in 0 {ileak}
xpump vdd 0 in 0 vpump 0 vdd chiq_pump
vpump vpump 0 {vpump}
xpreamp vdd 0 in out plate vsink vbp vcp vdd 0 chiq_preamp
xreset vdd 0 in return plate vpre vdd 0 vdd 0 0 vdd chiq_reset
vsense out forward 0
evi return forward vt 0 1
gii 0 return it 0 1
ccomparator out 0 10f
cwire_out out 0 15f
xlpf vdd 0 out filtered vpre 0 vdd 0 vdd 0 vdd 0 vdd chiq_lpf
xcds vdd 0 filtered col vbp vdd 0 vdd 0 vdd 0 vdd 0 vdd chiq_cds
ccolumn col 0 2p
.ends held
vt vt 0 dc 0 ac 1
vit it 0 dc 0 ac 0
xheld vdd vt it held

* previous slot left at the top of the swing
* The filter starts parked at vpre, so this run holds the reset alone and not the filter's return to vpre.
.ic v(out)=1.3 v(in)=0.5

.control
set num_threads=1

* settled operating point
op
let in_settled = v(xheld.in)
let vpre_level = v(vpre)
print in_settled vpre_level v(xheld.out)

* reset loop gain
ac dec 20 10 10g
let tv = -v(xheld.out)/v(xheld.return)
alter vt acmag=0
alter vit acmag=1
ac dec 20 10 10g
let ti = -i(v.xheld.vsense)/(i(v.xheld.vsense) + 1)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = abs(loop)
let phase = 180/pi*cph(loop)
meas ac reset_ugf when mag=1 fall=last
meas ac reset_phase find phase at=reset_ugf
let reset_pm = 180 + reset_phase
echo "reset_pm_deg = $&reset_pm"
echo "reset_ugf_hz = $&reset_ugf"

* reset transient from the idle state
tran 0.5n 4u
meas tran in_at_release find v(in) at={2*100n - 2n}
meas tran out_settled avg v(out) from=3.5u to=3.9u
let idle_error = (in_at_release - op1.in_settled)*1000
let baseline = (out_settled - op1.vpre_level)*1000
echo "reset_error_idle_mv = $&idle_error"
set idle_error = "$&idle_error"
echo "baseline_mv = $&baseline"

* reset transient after a pumped full-scale slot
alterparam pumped = 1
alterparam tfirst = 1e-6
reset
tran 0.5n 5.25u
meas tran pumped_at_release find v(in) at={1u + 4u + 2*100n - 2n}
let pumped_error = (pumped_at_release - op1.in_settled)*1000
echo "reset_error_pumped_mv = $&pumped_error"

* the worse case, with its sign
let reset_error = $idle_error
if abs(pumped_error) gt abs($idle_error)
  let reset_error = pumped_error
end
echo "reset_error_mv = $&reset_error"
.endc
.end
