* reads slots of one code that follow each other from t0, with the vector charges and the list roles set before it
let starts = t0 + vector(length(charges))*slot
let codes = 0*starts + u - 1
.include $ROOT/benches/slot_lines.inc
