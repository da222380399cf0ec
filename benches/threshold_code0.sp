pump threshold, 4 us slot
.param u = 1
.include $ROOT/benches/threshold_slot.inc
.end
