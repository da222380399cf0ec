model bench include case
.include $ROOT/cells/chiq_bias.spice
.include $ROOT/cells/chiq_channel.spice
vsupply vdd 0 1.8
.end
