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

.include $ROOT/benches/phased_channel.inc

.tran 20n {t0+(13*u+3)*tc+300n} 0 10n

.control
set num_threads=1
save pump_bit col

* bracket about the nominal 26 fC, to the 0.05 fC that the charges about the threshold need
let low = 24.4
let high = 27.6
let resolution = 0.05
.include $ROOT/benches/bisection.inc
let below = high - 0.05
let above = high + 0.05
echo "threshold found at $&high fC"

* whole slots, the latch holds the pump bit to the end
* The phase sources make no valid, and every slot is a run of its own from the same start, so each is read.
let index = 0
let code = u - 1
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
  tran 20n $&tstop 0 10n
  meas tran column find v(col) at=$&at
  let bit = v(pump_bit)[length(v(pump_bit)) - 1]
  let pumped = bit gt 0.9
  echo "slot index=$&index code=$&code role=$role charge_fc=$&charge col_v=$&column msb=$&pumped valid=1"
  let index = index + 1
  destroy all
end
.endc
.end
