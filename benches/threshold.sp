pump threshold, 32 us slot
.param u = 8
.include $ROOT/benches/threshold_slot.inc
.end
