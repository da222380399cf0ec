* chiq_reset
.subckt chiq_reset vdd vss in out plate vpre rst rst_b pre pre_b fb fb_b

* input to output
* The lvt pfet has a 0.35 um minimum length, so every gate pairs a 0.15 um nfet with a 0.35 um pfet.
xn_rst in rst out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum for the reset loop margin, injects about 0.3 fC
xp_rst in rst_b out vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the nfet, conducts where the input rests high

* plate to vpre
xn_pre plate pre vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, vpre is low so the nfet does the work
xp_pre plate pre_b vpre vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pairs the nfet

* plate to output
xn_fb plate fb out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, its pole with Cf stays far above crossover
xp_fb plate fb_b out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the upper half of the swing at ss_cold

.ends chiq_reset
