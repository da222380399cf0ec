charge 0.05 fC under the pump threshold through a whole 32 us slot with the sensor leakage
.param u = 8
.param tc = 100n
.param t0 = 1u
.param tfirst = {t0}
.param qin = 26
.param txfer = {t0+(12*u+1)*tc+2n}
.csparam t0 = {t0}
.csparam cycle = {tc}
.csparam u = {u}

vsupply vdd 0 {vdd}
vground vss 0 0
vagnd agnd 0 0
vpumpref vpump 0 {vpump}
iiref vdd iref {iref}

* sensor with leakage, electrons leave the node as positive current
csensor in 0 2p
ileakage in 0 {ileak}
isignal in 0 pulse(0 {qin*1e-15/100n} {txfer} 1n 1n 99n 1)
ccolumn col 0 2p

.include $ROOT/benches/phases.inc
xchannel vdd vss agnd vpump iref in col rst pre fb clr arm refclr refchg s1 s2 tau0 tau1 tau2 pump_bit chiq_channel
.include $ROOT/cells/chiq_channel.spice

.tran 20n {t0+(13*u+3)*tc+1u}

.control
set num_threads=1
save pump_bit col
let low = 4
let high = 48

* threshold by bisection up to the fall of arm
while high - low > 0.05
  let middle = (low + high) / 2
  alterparam qin = $&middle
  reset
  run
  let bit = v(pump_bit)[length(v(pump_bit)) - 1]
  if bit gt 0.9
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let below = high - 0.05
let above = high + 0.05
echo "threshold found at $&high fC"

* whole slots, the latch holds the pump bit to the end
let index = 0
let tstop = t0 + 40*u*cycle
let at = t0 + 36*u*cycle
foreach role gain_low gain_high pump below above
  if index = 0
    let charge = 2
  end
  if index = 1
    let charge = 20
  end
  if index = 2
    let charge = 42
  end
  if index = 3
    let charge = below
  end
  if index = 4
    let charge = above
  end
  alterparam qin = $&charge
  reset
  tran 20n $&tstop
  meas tran column find v(col) at=$&at
  let bit = v(pump_bit)[length(v(pump_bit)) - 1]
  let pumped = bit gt 0.9
  echo "slot index=$&index role=$role charge_fc=$&charge col_v=$&column msb=$&pumped"
  let index = index + 1
  destroy all
end
.endc
.end
