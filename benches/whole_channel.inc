* whole channel under its controller from power-up, slots from cycle 0 at t0
.param t0 = 12250n
.csparam t0 = {t0}
.csparam cycle = {tc}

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
.include $ROOT/benches/controller.inc

* sensor, electrons leave the node as positive current
csensor in 0 2p
ileakage in 0 {ileak}

* column load
ccolumn col 0 2p

xchannel vdd vss agnd vpump iref in col rst pre fb clr arm refclr refchg s1 s2 tau0 tau1 tau2 pump_bit chiq_channel
.include $ROOT/cells/chiq_channel.spice
