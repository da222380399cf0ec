* whole channel on bench phase sources, with the sensor pulse of qin fC at txfer
vsupply vdd 0 {vdd}
vground vss 0 0
vagnd agnd 0 0
vpumpref vpump 0 {vpump}
iiref vdd iref {iref}

* sensor with leakage, electrons leave the node as positive current
csensor in 0 2p
ileakage in 0 {ileak}
isignal in 0 pulse(0 {qin*1e-15/100n} {txfer} 1n 1n 99n 1)

* column load
ccolumn col 0 2p

.include $ROOT/benches/phases.inc
xchannel vdd vss agnd vpump iref in col rst pre fb clr arm refclr refchg s1 s2 tau0 tau1 tau2 pump_bit chiq_channel
.include $ROOT/cells/chiq_channel.spice
