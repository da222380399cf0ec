controller through d_cosim driving kit buffers, slot codes 0 then 7

.param tclk = 100n
.param tstart = 12250.5n
.param tslot2 = {tstart + 40 * tclk}
.csparam cycle = {tclk}
.csparam t1 = {tstart}
.csparam t2 = {tslot2}
.csparam t2late = {tslot2 + tclk}
.csparam vh = {vdd / 2}
.csparam v10 = {0.1 * vdd}
.csparam v90 = {0.9 * vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* bench inputs with 1 ns edges, the 121st clock edge after rst_n starts slot 1, which reads not valid
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n {tclk})
vrstn rst_n 0 pwl(0 0 220n 0 221n {vdd})
vrun run 0 pwl(0 0 320n 0 321n {vdd})
vsel2 slot_sel2 0 pwl(0 0 14u 0 14.001u {vdd} 22u {vdd} 22.001u 0)
vsel1 slot_sel1 0 pwl(0 0 14u 0 14.001u {vdd} 22u {vdd} 22.001u {vdd})
vsel0 slot_sel0 0 pwl(0 0 14u 0 14.001u {vdd} 22u {vdd} 22.001u 0)
vpump pump_bit 0 pwl(0 0 26.38u 0 26.381u {vdd})

* one threshold with no unknown band, since an X on clk reaches the flops as a second rising edge
ain [clk rst_n run slot_sel2 slot_sel1 slot_sel0 pump_bit]
+ [d_clk d_rst_n d_run d_slot_sel2 d_slot_sel1 d_slot_sel0 d_pump_bit] adc_ctrl
.model adc_ctrl adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

actrl [d_clk d_rst_n d_run d_slot_sel2 d_slot_sel1 d_slot_sel0 d_pump_bit]
+ [d_rst d_pre d_fb d_clr d_arm d_refclr d_refchg d_s1 d_s2 d_tau2 d_tau1 d_tau0 d_xfer d_msb d_valid]
+ null chiq_ctrl
.model chiq_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/chiq_ctrl_cosim.vvp"]

aout [d_rst d_pre d_fb d_clr d_arm d_refclr d_refchg d_s1 d_s2 d_tau2 d_tau1 d_tau0 d_xfer d_msb d_valid]
+ [l_rst l_pre l_fb l_clr l_arm l_refclr l_refchg l_s1 l_s2 l_tau2 l_tau1 l_tau0 l_xfer l_msb l_valid] dac_ctrl
.model dac_ctrl dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* kit buffers at transistor level, each loaded like a switch pair
xbrst l_rst vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xbpre l_pre vss vss vdd vdd pre sky130_fd_sc_hd__buf_2
xbfb l_fb vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
xbclr l_clr vss vss vdd vdd clr sky130_fd_sc_hd__buf_2
xbarm l_arm vss vss vdd vdd arm sky130_fd_sc_hd__buf_2
xbrefclr l_refclr vss vss vdd vdd refclr sky130_fd_sc_hd__buf_2
xbrefchg l_refchg vss vss vdd vdd refchg sky130_fd_sc_hd__buf_2
xbs1 l_s1 vss vss vdd vdd s1 sky130_fd_sc_hd__buf_2
xbs2 l_s2 vss vss vdd vdd s2 sky130_fd_sc_hd__buf_2
xbtau2 l_tau2 vss vss vdd vdd tau2 sky130_fd_sc_hd__buf_2
xbtau1 l_tau1 vss vss vdd vdd tau1 sky130_fd_sc_hd__buf_2
xbtau0 l_tau0 vss vss vdd vdd tau0 sky130_fd_sc_hd__buf_2
xbxfer l_xfer vss vss vdd vdd xfer sky130_fd_sc_hd__buf_2
xbmsb l_msb vss vss vdd vdd msb sky130_fd_sc_hd__buf_2
xbvalid l_valid vss vss vdd vdd valid sky130_fd_sc_hd__buf_2
cload_rst rst 0 10f
cload_pre pre 0 10f
cload_fb fb 0 10f
cload_clr clr 0 10f
cload_arm arm 0 10f
cload_refclr refclr 0 10f
cload_refchg refchg 0 10f
cload_s1 s1 0 10f
cload_s2 s2 0 10f
cload_tau2 tau2 0 10f
cload_tau1 tau1 0 10f
cload_tau0 tau0 0 10f
cload_xfer xfer 0 10f
cload_msb msb 0 10f
cload_valid valid 0 10f

.tran 1n 48.5u

.control
set num_threads=1
save rst pre fb clr arm refclr refchg s1 s2 tau2 tau1 tau0 xfer msb valid l_fb
run

* phase edges of slot 1, code 0
meas tran rst_fall0 when v(rst)=vh fall=1 td=t1
meas tran pre_rise0 when v(pre)=vh rise=1 td=t1
meas tran pre_fall0 when v(pre)=vh fall=2 td=t1
meas tran fb_rise0 when v(fb)=vh rise=1 td=t1
meas tran clr_fall0 when v(clr)=vh fall=1 td=t1
meas tran s1_rise0 when v(s1)=vh rise=1 td=t1
meas tran refclr_rise0 when v(refclr)=vh rise=1 td=t1
meas tran refchg_rise0 when v(refchg)=vh rise=1 td=t1
meas tran refchg_fall0 when v(refchg)=vh fall=1 td=t1
meas tran arm_rise0 when v(arm)=vh rise=1 td=t1
meas tran arm_fall0 when v(arm)=vh fall=1 td=t1
meas tran xfer_fall0 when v(xfer)=vh fall=1 td=t1
meas tran s2_fall0 when v(s2)=vh fall=1 td=t1
meas tran fb_fall0 when v(fb)=vh fall=1 td=t1

* phase edges of slot 2, code 7
meas tran rst_fall7 when v(rst)=vh fall=1 td=t2
meas tran pre_fall7 when v(pre)=vh fall=1 td=t2
meas tran fb_rise7 when v(fb)=vh rise=1 td=t2
meas tran clr_fall7 when v(clr)=vh fall=1 td=t2
meas tran s1_fall7 when v(s1)=vh fall=1 td=t2
meas tran refclr_rise7 when v(refclr)=vh rise=1 td=t2
meas tran refchg_rise7 when v(refchg)=vh rise=1 td=t2
meas tran arm_rise7 when v(arm)=vh rise=1 td=t2
meas tran arm_fall7 when v(arm)=vh fall=1 td=t2
meas tran xfer_fall7 when v(xfer)=vh fall=1 td=t2
meas tran s2_fall7 when v(s2)=vh fall=1 td=t2
meas tran msb_rise7 when v(msb)=vh rise=1 td=t2
meas tran valid_rise7 when v(valid)=vh rise=1 td=t2
meas tran valid_fall7 when v(valid)=vh fall=1 td=t2late

* settled levels in slot 2 after msb, tau = 7, and at the end of slot 1, which is not valid
meas tran rst_v find v(rst) at=42u
meas tran pre_v find v(pre) at=42u
meas tran clr_v find v(clr) at=42u
meas tran arm_v find v(arm) at=42u
meas tran refclr_v find v(refclr) at=42u
meas tran refchg_v find v(refchg) at=42u
meas tran s1_v find v(s1) at=42u
meas tran s2_v find v(s2) at=42u
meas tran xfer_v find v(xfer) at=42u
meas tran fb_v find v(fb) at=42u
meas tran tau2_v find v(tau2) at=42u
meas tran tau1_v find v(tau1) at=42u
meas tran tau0_v find v(tau0) at=42u
meas tran msb_v find v(msb) at=42u
meas tran valid_v find v(valid) at=42u
meas tran msb0_v find v(msb) at=16.2u
meas tran valid0_v find v(valid) at=16.2u
meas tran tau_code0_v find v(tau0) at=16.2u

* edge through bridge and buffer
meas tran fb_buffer_delay trig v(l_fb) val=vh rise=1 td=t1 targ v(fb) val=vh rise=1 td=t1
meas tran fb_buffer_rise trig v(fb) val=v10 rise=1 td=t1 targ v(fb) val=v90 rise=1 td=t1

* cycles from the slot start, with the bridge and buffer delay of a few ns
let rst_fall_cycles_code0 = (rst_fall0 - t1) / cycle
let pre_rise_cycles_code0 = (pre_rise0 - t1) / cycle
let pre_fall_cycles_code0 = (pre_fall0 - t1) / cycle
let fb_rise_cycles_code0 = (fb_rise0 - t1) / cycle
let clr_fall_cycles_code0 = (clr_fall0 - t1) / cycle
let s1_rise_cycles_code0 = (s1_rise0 - t1) / cycle
let refclr_rise_cycles_code0 = (refclr_rise0 - t1) / cycle
let refchg_rise_cycles_code0 = (refchg_rise0 - t1) / cycle
let refchg_fall_cycles_code0 = (refchg_fall0 - t1) / cycle
let arm_rise_cycles_code0 = (arm_rise0 - t1) / cycle
let arm_fall_cycles_code0 = (arm_fall0 - t1) / cycle
let xfer_fall_cycles_code0 = (xfer_fall0 - t1) / cycle
let s2_fall_cycles_code0 = (s2_fall0 - t1) / cycle
let slot_cycles_code0 = (fb_fall0 - t1) / cycle
let rst_fall_cycles_code7 = (rst_fall7 - t2) / cycle
let pre_fall_cycles_code7 = (pre_fall7 - t2) / cycle
let fb_rise_cycles_code7 = (fb_rise7 - t2) / cycle
let clr_fall_cycles_code7 = (clr_fall7 - t2) / cycle
let s1_fall_cycles_code7 = (s1_fall7 - t2) / cycle
let refclr_rise_cycles_code7 = (refclr_rise7 - t2) / cycle
let refchg_rise_cycles_code7 = (refchg_rise7 - t2) / cycle
let arm_rise_cycles_code7 = (arm_rise7 - t2) / cycle
let arm_fall_cycles_code7 = (arm_fall7 - t2) / cycle
let xfer_fall_cycles_code7 = (xfer_fall7 - t2) / cycle
let s2_fall_cycles_code7 = (s2_fall7 - t2) / cycle
let msb_rise_cycles_code7 = (msb_rise7 - t2) / cycle
let valid_rise_cycles_code7 = (valid_rise7 - t2) / cycle
let slot_cycles_code7 = (valid_fall7 - t2) / cycle

* each edge within a tenth of a cycle of the table
let measured = vector(28)
let expected = vector(28)
let measured[0] = rst_fall_cycles_code0
let expected[0] = 2
let measured[1] = pre_rise_cycles_code0
let expected[1] = 1
let measured[2] = pre_fall_cycles_code0
let expected[2] = 3
let measured[3] = fb_rise_cycles_code0
let expected[3] = 4
let measured[4] = clr_fall_cycles_code0
let expected[4] = 7
let measured[5] = s1_rise_cycles_code0
let expected[5] = 5
let measured[6] = refclr_rise_cycles_code0
let expected[6] = 7
let measured[7] = refchg_rise_cycles_code0
let expected[7] = 8
let measured[8] = refchg_fall_cycles_code0
let expected[8] = 12
let measured[9] = arm_rise_cycles_code0
let expected[9] = 13
let measured[10] = arm_fall_cycles_code0
let expected[10] = 16
let measured[11] = xfer_fall_cycles_code0
let expected[11] = 15
let measured[12] = s2_fall_cycles_code0
let expected[12] = 20
let measured[13] = valid_rise_cycles_code7
let expected[13] = 160
let measured[14] = slot_cycles_code0
let expected[14] = 40
let measured[15] = rst_fall_cycles_code7
let expected[15] = 32
let measured[16] = pre_fall_cycles_code7
let expected[16] = 33
let measured[17] = fb_rise_cycles_code7
let expected[17] = 34
let measured[18] = clr_fall_cycles_code7
let expected[18] = 42
let measured[19] = s1_fall_cycles_code7
let expected[19] = 96
let measured[20] = refclr_rise_cycles_code7
let expected[20] = 91
let measured[21] = refchg_rise_cycles_code7
let expected[21] = 92
let measured[22] = arm_rise_cycles_code7
let expected[22] = 97
let measured[23] = arm_fall_cycles_code7
let expected[23] = 107
let measured[24] = xfer_fall_cycles_code7
let expected[24] = 99
let measured[25] = s2_fall_cycles_code7
let expected[25] = 160
let measured[26] = msb_rise_cycles_code7
let expected[26] = 160
let measured[27] = slot_cycles_code7
let expected[27] = 320
let phase_errors = mean(abs(measured - expected) gt 0.1) * length(measured)

* highs and lows at 42 us and at the end of slot 1, settled rail to rail
let highs = vector(6)
let highs[0] = fb_v
let highs[1] = tau2_v
let highs[2] = tau1_v
let highs[3] = tau0_v
let highs[4] = msb_v
let highs[5] = valid_v
let lows = vector(12)
let lows[0] = rst_v
let lows[1] = pre_v
let lows[2] = clr_v
let lows[3] = arm_v
let lows[4] = refclr_v
let lows[5] = refchg_v
let lows[6] = s1_v
let lows[7] = s2_v
let lows[8] = xfer_v
let lows[9] = msb0_v
let lows[10] = tau_code0_v
let lows[11] = valid0_v
let high_min_v = vecmin(highs)
let low_max_v = vecmax(lows)
let buffer_delay_ns = fb_buffer_delay * 1e9
let buffer_rise_ns = fb_buffer_rise * 1e9

echo "rst_fall_cycles_code0 = $&rst_fall_cycles_code0"
echo "pre_rise_cycles_code0 = $&pre_rise_cycles_code0"
echo "pre_fall_cycles_code0 = $&pre_fall_cycles_code0"
echo "fb_rise_cycles_code0 = $&fb_rise_cycles_code0"
echo "clr_fall_cycles_code0 = $&clr_fall_cycles_code0"
echo "s1_rise_cycles_code0 = $&s1_rise_cycles_code0"
echo "refclr_rise_cycles_code0 = $&refclr_rise_cycles_code0"
echo "refchg_rise_cycles_code0 = $&refchg_rise_cycles_code0"
echo "refchg_fall_cycles_code0 = $&refchg_fall_cycles_code0"
echo "arm_rise_cycles_code0 = $&arm_rise_cycles_code0"
echo "arm_fall_cycles_code0 = $&arm_fall_cycles_code0"
echo "xfer_fall_cycles_code0 = $&xfer_fall_cycles_code0"
echo "s2_fall_cycles_code0 = $&s2_fall_cycles_code0"
echo "slot_cycles_code0 = $&slot_cycles_code0"
echo "rst_fall_cycles_code7 = $&rst_fall_cycles_code7"
echo "pre_fall_cycles_code7 = $&pre_fall_cycles_code7"
echo "fb_rise_cycles_code7 = $&fb_rise_cycles_code7"
echo "clr_fall_cycles_code7 = $&clr_fall_cycles_code7"
echo "s1_fall_cycles_code7 = $&s1_fall_cycles_code7"
echo "refclr_rise_cycles_code7 = $&refclr_rise_cycles_code7"
echo "refchg_rise_cycles_code7 = $&refchg_rise_cycles_code7"
echo "arm_rise_cycles_code7 = $&arm_rise_cycles_code7"
echo "arm_fall_cycles_code7 = $&arm_fall_cycles_code7"
echo "xfer_fall_cycles_code7 = $&xfer_fall_cycles_code7"
echo "s2_fall_cycles_code7 = $&s2_fall_cycles_code7"
echo "msb_rise_cycles_code7 = $&msb_rise_cycles_code7"
echo "valid_rise_cycles_code7 = $&valid_rise_cycles_code7"
echo "slot_cycles_code7 = $&slot_cycles_code7"
echo "phase_errors = $&phase_errors"
echo "high_min_v = $&high_min_v"
echo "low_max_v = $&low_max_v"
echo "buffer_delay_ns = $&buffer_delay_ns"
echo "buffer_rise_ns = $&buffer_rise_ns"
.endc

.end
