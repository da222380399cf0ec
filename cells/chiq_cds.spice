* chiq_cds
.subckt chiq_cds vdd vss in col vclamp vbp s1 s1_b s2 s2_b rst rst_b

* clamp
xc_clamp in x sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ C1 1.5 pF, gain C1/(C1+C2+Cpar) near 0.82, and with the filter capacitor it recovers from the clamp step within the clamp phase
xn_clamp x s1 vclamp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, x rests at vclamp where an nfet suffices
xc_decouple vclamp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF holds vclamp when s1 dumps the previous residue

* hold
xn_hold x s2 y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, injection is near linear in y
xp_hold x s2_b y vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum lvt, halves the nfet's injection slope
xc_hold y vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ C2 0.3 pF, its kT/C is about 40 e- at the input

* column follower
* The follower sits in its own n-well tied to col, so it has no body effect and stays linear.
xp_follow vss y col col sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ wide for low Vsg, col must stay 0.2 V under vdd
xp_source col source_held vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units, 8 uA slews the 2 pF column

* source bias hold
* The source gate samples vbp while rst is high and holds it through the slot, so the 8 to 1 mirror
* does not carry bias noise onto the column while it is read.
xn_source_sample vbp rst source_held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the hold is 0.75 pF
xp_source_sample vbp rst_b source_held vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pairs the nfet
xc_source_hold source_held vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF to vdd beside 0.25 pF of gate

* estimated wire loads
cwire_x x vss 15f
cwire_y y vss 5f
cwire_col col vss 20f
.ends chiq_cds
