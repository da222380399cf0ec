* two subcircuits, only chiq_cds is read
.subckt other a b
xc_clamp a b sky130_fd_pr__cap_mim_m3_1 w=99 l=99
.ends other
.subckt chiq_cds vdd vss in col vclamp vbp s1 s1_b s2 s2_b rst rst_b
xc_clamp in x sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ clamp
xc_hold y vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12.5 $ hold
.ends chiq_cds
