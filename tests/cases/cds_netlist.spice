* two subcircuits, only chiq_cds is read
.subckt other a b
xc_clamp a b sky130_fd_pr__cap_mim_m3_1 w=99 l=99
.ends other
.subckt chiq_cds vdd vss in col vbp s1 s1_b s2 s2_b rst rst_b pre long_slot long_slot_b
xc_clamp x in sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ clamp, always in
xc_clamp_extra clamp_plate in sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ clamp, codes 1 to 7
xn_clamp_extra clamp_plate long_slot x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xc_hold y vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4.5 $ hold, always in
xc_hold_extra y hold_plate sky130_fd_pr__cap_mim_m3_1 l=12.5 w=12 $ hold, codes 1 to 7, l before w
xn_hold_extra hold_plate long_slot vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends chiq_cds
