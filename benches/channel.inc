* whole channel under its controller, slots of code {code} from cycle 0 at t0
.include $ROOT/benches/whole_channel.inc
.param u = {code+1}
.param slot = {40*u*tc}
.param txfer = {t0+(12*u+1)*tc+3n}
.csparam slot = {slot}
.csparam u = {u}

vselect2 slot_sel2 0 {vdd*floor(code/4)}
vselect1 slot_sel1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vselect0 slot_sel0 0 {vdd*(code-2*floor(code/2))}

.subckt sensor_pulse in q=0 n=0
isignal in 0 pulse(0 {q*1e-15/100n} {txfer+n*slot} 1n 1n 99n 1)
.ends sensor_pulse
