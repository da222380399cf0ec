whole channel under its controller, 32 us slots from 0 to 42 fC with five about the threshold
.param code = 7
.include $ROOT/benches/chain_slots.inc
.end
