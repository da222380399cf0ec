* pump threshold by bisection on the charge of the xfer pulse in a slot of code u-1 after lead empty slots
.param tc = 100n
.param tfirst = 1u
.param t0 = {tfirst + lead*40*u*tc}
.param qin = 26
.param txfer = {t0+(12*u+1)*tc+2n}
.param tarm = {t0+(13*u+3)*tc}

.include $ROOT/benches/phased_channel.inc

.tran 20n {tarm+300n} 0 10n

.control
set num_threads=1
save pump_bit

* The bracket of 3.2 fC about the nominal 26 fC holds every corner's threshold and three sigma of the
* mismatch spread, and its 0.1 fC resolution adds under 0.03 fC rms to a spread of about 0.4 fC.
let low = 24.4
let high = 27.6
let resolution = 0.1
.include $ROOT/benches/bisection.inc
.endc
