let low = 23
let high = 29.35
let fired = 0
let held = 0

* bisection to 0.05 fC from a bracket over the threshold's limits, leaving the last bracket in low and high
* The ends are not simulated. A bracket that every trial leaves on one side moves on by its own width, up
* to 48 fC or down to 4 fC, and a threshold beyond those leaves every trial on one side, which the
* threshold script refuses.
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
      let high = low + 6.35
      if high gt 48
        let high = 48
      end
    end
    if held eq 0
      let low = high - 6.35
      if low lt 4
        let low = 4
      end
    end
  end
end
