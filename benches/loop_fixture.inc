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
xcds vdd 0 filtered col vbp 0 vdd vdd 0 vdd 0 0 tau tau_b chiq_cds
ccolumn col 0 2p

esense error 0 out vpre 1
rsense error sensed 1e9
csense sensed 0 1
voffset target 0 {offset}
bservo drive 0 v = max(0, min(v(vdd), v(vdd) - 1 + 100*(v(sensed) - v(target))))
lservo drive in 1e12
.ends fixture

* supplies and test sources
vdd vdd 0 {vdd}
vt vt 0 dc 0 ac 1
vit it 0 dc 0 ac 0
