* whole channel under its controller, slots of code {code} from cycle 0 at t0
.param u = {code+1}
.param slot = {40*u*tc}
.param t0 = 12250n
.param txfer = {t0+(12*u+1)*tc+3n}
.csparam t0 = {t0}
.csparam slot = {slot}
.csparam cycle = {tc}
.csparam u = {u}

vsupply vdd 0 {vdd}
vground vss 0 0
vagnd agnd 0 0
vpumpref vpump 0 {vpump}
iiref vdd iref {iref}

* controller inputs, rst_n and run rise together between clock edges
* The controller holds rst high for 120 cycles after rst_n, so the bias and the held gates of the preamp settle
* before the first slot, whose cycle 0 starts on the 121st rising clock edge after rst_n, at t0. The reference
* charges the 5 pF sink gate at its slew rate and then with a time constant near 1 us at ss_cold.
vreset rst_n 0 pwl(0 0 200n 0 201n {vdd})
vrun run 0 pwl(0 0 200n 0 201n {vdd})
vselect2 slot_sel2 0 {vdd*floor(code/4)}
vselect1 slot_sel1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vselect0 slot_sel0 0 {vdd*(code-2*floor(code/2))}
.include $ROOT/benches/controller.inc

* sensor, electrons leave the node as positive current
csensor in 0 2p
ileakage in 0 {ileak}
.subckt sensor_pulse in q=0 n=0
isignal in 0 pulse(0 {q*1e-15/100n} {txfer+n*slot} 1n 1n 99n 1)
.ends sensor_pulse

* column load
ccolumn col 0 2p

xchannel vdd vss agnd vpump iref in col rst pre fb clr arm refclr refchg s1 s2 tau0 tau1 tau2 pump_bit chiq_channel
.include $ROOT/cells/chiq_channel.spice
