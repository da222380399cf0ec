chiq pump cell charge into a held preamp input

* preamp input level, inside its 0.6 to 1.45 V range over the corners
.param vrest = 0.9

* supplies and references
vsup vdd 0 {vdd}
vpmp vpump 0 {vpump}
vagnd agnd 0 0

* pump latch output through the channel's pump drivers
vq q_in 0 pwl(0 0 200n 0 201n {vdd} 600n {vdd} 601n 0)
xbuf_q q_in 0 0 vdd vdd q sky130_fd_sc_hd__buf_2
xinv_q q 0 0 vdd vdd q_b sky130_fd_sc_hd__inv_1

* The preamp holds its input as a virtual ground, so a source at the rest level takes the moved charge.
vin in 0 {vrest}
xpump vdd 0 in agnd vpump q q_b chiq_pump

.control
set num_threads=1
save i(vin)
tran 0.1n 1u
meas tran moved integ i(vin) from=150n to=550n
meas tran returned integ i(vin) from=550n to=950n
let pump_fc = moved * 1e15
let pump_return_fc = -returned * 1e15
echo "pump_fc = $&pump_fc"
echo "pump_return_fc = $&pump_return_fc"
.endc
.end
