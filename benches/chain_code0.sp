whole channel under its controller, 4 us slots from 0 to 42 fC with five about the threshold
.param code = 0
.include $ROOT/benches/chain_slots.inc
.end
