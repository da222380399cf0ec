* chiq_channel
.subckt chiq_channel vdd vss agnd vpump iref in col rst pre fb clr arm refclr refchg s1 s2 tau0 tau1 tau2 pump_bit

* bias
xbias vdd vss iref vsink vbn vbp vthreshold vcp vpre chiq_bias

* preamp and reset
xpreamp vdd vss in out plate vsink vbp vcp rst_t rst_b chiq_preamp
xreset vdd vss in out plate vpre rst_t rst_b pre_t pre_b fb_t fb_b chiq_reset

* pump decision
xcomparator vdd vss out vbn vthreshold refclr_t refclr_b refchg_t refchg_b trip vpre rst_t chiq_comparator
xarm trip arm_t vss vss vdd vdd clock sky130_fd_sc_hd__and2_1
xlatch clock vdd clr_b vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
xpump vdd vss in agnd vpump q_t q_b chiq_pump

* residue path
xlpf vdd vss out filtered vpre fb_t fb_b tau0_t tau0_b tau1_t tau1_b tau2_t tau2_b chiq_lpf
xcds vdd vss filtered col vbp s1_t s1_b s2_t s2_b rst_t rst_b pre_t long_slot long_slot_b chiq_cds

* switch drivers
xbuf_rst rst vss vss vdd vdd rst_t sky130_fd_sc_hd__buf_2
xinv_rst rst_t vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
xbuf_pre pre vss vss vdd vdd pre_t sky130_fd_sc_hd__buf_2
xinv_pre pre_t vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_1
xbuf_fb fb vss vss vdd vdd fb_t sky130_fd_sc_hd__buf_2
xinv_fb fb_t vss vss vdd vdd fb_b sky130_fd_sc_hd__inv_1
xbuf_refclr refclr vss vss vdd vdd refclr_t sky130_fd_sc_hd__buf_2
xinv_refclr refclr_t vss vss vdd vdd refclr_b sky130_fd_sc_hd__inv_1
xbuf_refchg refchg vss vss vdd vdd refchg_t sky130_fd_sc_hd__buf_2
xinv_refchg refchg_t vss vss vdd vdd refchg_b sky130_fd_sc_hd__inv_1
xbuf_s1 s1 vss vss vdd vdd s1_t sky130_fd_sc_hd__buf_2
xinv_s1 s1_t vss vss vdd vdd s1_b sky130_fd_sc_hd__inv_1
xbuf_s2 s2 vss vss vdd vdd s2_t sky130_fd_sc_hd__buf_2
xinv_s2 s2_t vss vss vdd vdd s2_b sky130_fd_sc_hd__inv_1
xbuf_tau0 tau0 vss vss vdd vdd tau0_t sky130_fd_sc_hd__buf_2
xinv_tau0 tau0_t vss vss vdd vdd tau0_b sky130_fd_sc_hd__inv_1
xbuf_tau1 tau1 vss vss vdd vdd tau1_t sky130_fd_sc_hd__buf_2
xinv_tau1 tau1_t vss vss vdd vdd tau1_b sky130_fd_sc_hd__inv_1
xbuf_tau2 tau2 vss vss vdd vdd tau2_t sky130_fd_sc_hd__buf_2
xinv_tau2 tau2_t vss vss vdd vdd tau2_b sky130_fd_sc_hd__inv_1
xor_code tau0_t tau1_t tau2_t vss vss vdd vdd long_slot sky130_fd_sc_hd__or3_1
xinv_code long_slot vss vss vdd vdd long_slot_b sky130_fd_sc_hd__inv_1
xbuf_arm arm vss vss vdd vdd arm_t sky130_fd_sc_hd__buf_2
xinv_clr clr vss vss vdd vdd clr_b sky130_fd_sc_hd__inv_1

* pump drivers
xbuf_q q vss vss vdd vdd q_t sky130_fd_sc_hd__buf_2
xinv_q q_t vss vss vdd vdd q_b sky130_fd_sc_hd__inv_1
xbuf_bit q vss vss vdd vdd pump_bit sky130_fd_sc_hd__buf_2

* estimated wire loads
cwire_in in vss 10f
cwire_out out vss 15f
cwire_filtered filtered vss 10f
cwire_clock clock vss 3f
.ends chiq_channel
