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
.include $ROOT/benches/bisection.inc
.endc
