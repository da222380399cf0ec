* pump threshold by bisection on the charge of the xfer pulse in a slot of code u-1 after lead empty slots
.param tc = 100n
.param tfirst = 1u
.param t0 = {tfirst + lead*40*u*tc}
.param qin = 26
.param txfer = {t0+(12*u+1)*tc+2n}
.param tarm = {t0+(13*u+3)*tc}

.include $ROOT/benches/phased_channel.inc

.tran 20n {tarm+1u} 0 10n

.control
set num_threads=1
save pump_bit
let low = 20
let high = 32
let fired = 0
let held = 0

* bisection to 0.05 fC from a bracket about the expected threshold
* The ends are not simulated. A bracket that every trial leaves on one side widens to 4 or 48 fC, and a
* threshold outside those leaves every trial on one side, which the threshold script refuses.
while high - low > 0.05
  let middle = (low + high) / 2
  alterparam qin = $&middle
  reset
  run
  let bit = v(pump_bit)[length(v(pump_bit)) - 1]
  if bit gt 0.9
    let high = middle
    let fired = 1
    echo "trial charge_fc=$&middle pumped=1"
  else
    let low = middle
    let held = 1
    echo "trial charge_fc=$&middle pumped=0"
  end
  destroy all
  let width = high - low
  if width le 0.05
    if fired eq 0
      let high = 48
    end
    if held eq 0
      let low = 4
    end
  end
end
.endc
