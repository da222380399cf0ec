let fired = 0
let held = 0
let span = high - low

* bisection on the charge of the xfer pulse from the bracket in low and high to the resolution
* A bracket that every trial leaves on one side moves on by its first width, up to 48 fC or down to 4 fC, and
* a threshold beyond those leaves every trial on one side, which the threshold script refuses. The bracket is
* halved to a hair over the resolution, so its last width must not lose a trial to rounding.
let limit = resolution * 1.001
while high - low > limit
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
  if width le limit
    if fired eq 0
      let high = low + span
      if high gt 48
        let high = 48
      end
    end
    if held eq 0
      let low = high - span
      if low lt 4
        let low = 4
      end
    end
  end
end
