* slot controller in Icarus through d_cosim, its outputs on the channel's control pins
.param tc = 100n

* digital clock, rising at 50 ns and every cycle after
* An analog clock source cost about twenty time points an edge. The digital clock has none, and the
* triangle below puts an analog time point on each of its edges, so that no step Icarus has already taken
* is rejected afterwards.
vclock_control clock_control 0 1
aclock clock_control d_clk clock_oscillator
.model clock_oscillator d_osc(cntl_array=[0 2] freq_array=[{1/tc} {1/tc}] duty_cycle=0.5 init_phase=0)
vclock_edges clock_edges 0 pwl(0 0 {tc/2} 1 {tc} 0 r=0)
rclock_edges clock_edges 0 1meg

ainputs [rst_n run slot_sel2 slot_sel1 slot_sel0 pump_bit]
+ [d_rst_n d_run d_slot_sel2 d_slot_sel1 d_slot_sel0 d_pump_bit] controller_inputs
.model controller_inputs adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

acontroller [d_clk d_rst_n d_run d_slot_sel2 d_slot_sel1 d_slot_sel0 d_pump_bit]
+ [d_rst d_pre d_fb d_clr d_arm d_refclr d_refchg d_s1 d_s2 d_tau2 d_tau1 d_tau0 d_xfer d_msb d_valid]
+ null controller_rtl
.model controller_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/chiq_ctrl_cosim.vvp"]

aoutputs [d_rst d_pre d_fb d_clr d_refclr d_refchg d_s1 d_s2 d_tau2 d_tau1 d_tau0 d_xfer d_msb d_valid]
+ [rst pre fb clr refclr refchg s1 s2 tau2 tau1 tau0 xfer msb valid] controller_outputs
.model controller_outputs dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* arm has a bridge of its own, so a bench that sets armed = 0 after this include disarms the pump
.param armed = 1
aarm [d_arm] [arm] arm_output
.model arm_output dac_bridge(out_low=0 out_high={vdd*armed} t_rise=1n t_fall=1n)
