* chiq_lpf
.subckt chiq_lpf vdd vss in out vpre fb fb_b tau0 tau0_b tau1 tau1_b tau2 tau2_b

* input steering
* The filter rests at vpre while the preamp is in reset and joins the preamp output when fb closes.
* Its state then matches the new baseline, so neither the clamp nor the threshold reference sees the reset step.
xn_join in fb head vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few kOhm against the 30 kOhm base
xp_join in fb_b head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the upper half of the swing
xn_park vpre fb_b head vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ vpre is low, so the nfet alone conducts

* resistor string
* R is 30k, 130k, 230k or 330k by tau0 and tau1, and tau2 adds the filter capacitor for the four long codes.
* At code 7 R is over three times the preamp's closed-loop output resistance, so the preamp output, which the
* comparator watches, reaches three quarters of a charge step at once and the rest within the arm window.
xr_base head n0 vss sky130_fd_pr__res_high_po_0p35 l=30 $ base, the preamp's 100 kOhm adds to it at code 0
xr_bit0 n0 n1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ one step
xr_bit1 n1 out vss sky130_fd_pr__res_high_po_0p35 l=200 $ two steps

* segment bypass
xn_short0 n0 tau0_b n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 3 kOhm against 100 kOhm
xp_short0 n0 tau0 n1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs the nfet over the swing
xn_short1 n1 tau1_b out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
xp_short1 n1 tau1 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as bit 0

* filter capacitor
xn_long out tau2 top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm in series with 1.15 pF is a few ns
xp_long out tau2_b top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs the nfet over the swing
xc_filter top vss sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ 1.15 pF, with the CDS load 0.64 us at code 7 and a 20 e- kT/C term

* estimated wire loads
cwire_head head vss 3f
cwire_out out vss 8f
cwire_top top vss 5f
.ends chiq_lpf
