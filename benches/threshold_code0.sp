pump threshold, 4 us slot after one empty slot
.param u = 1
.param lead = 1
.include $ROOT/benches/threshold_slot.inc
.end
