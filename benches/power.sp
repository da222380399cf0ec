supply current at power-up, reset, then one idle 32 us slot
.param code = 7
.param ramp = 10u
.param tc = 100n
.param u = {code+1}
.param slot = {40*u*tc}
.param t0 = 24050n
.csparam t0 = {t0}
.csparam slot = {slot}

* The controller runs in d_cosim and draws nothing here, so the figure counts the channel's blocks, its
* pump latch, its arm gate and its switch drivers.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0
vagnd agnd 0 0
vpumpref vpump 0 {vpump}
iiref vdd iref {iref}

* controller held in reset through the ramp, then idle for 120 cycles after rst_n, so cycle 0 starts at t0
vreset rst_n 0 pwl(0 0 12u 0 12.001u {vdd})
vrun run 0 pwl(0 0 12u 0 12.001u {vdd})
vselect2 slot_sel2 0 {vdd}
vselect1 slot_sel1 0 {vdd}
vselect0 slot_sel0 0 {vdd}
.include $ROOT/benches/controller.inc

csensor in 0 2p
ileakage in 0 {ileak}
ccolumn col 0 2p
xchannel vdd vss agnd vpump iref in col rst pre fb clr arm refclr refchg s1 s2 tau0 tau1 tau2 pump_bit chiq_channel
.include $ROOT/cells/chiq_channel.spice

.tran 20n {t0+slot}

.control
set num_threads=1
save i(vsupply)
run
let start = t0
let stop = t0 + slot
meas tran charge integ i(vsupply) from=$&start to=$&stop
let idd_ua = -charge / slot * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
