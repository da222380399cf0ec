pump threshold, 32 us slot
.param u = 8
.param lead = 0
.include $ROOT/benches/threshold_slot.inc
.end
