* chiq_lpf
.subckt chiq_lpf vdd vss in out vpre fb fb_b tau0 tau0_b tau1 tau1_b tau2 tau2_b

* input steering
* The filter rests at vpre while the preamp is in reset and joins the preamp output when fb closes.
* Its state then matches the new baseline, so neither the clamp nor the threshold reference sees the reset step.
xn_join in fb head vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few kOhm, the preamp's own 72 kOhm dominates
xp_join in fb_b head vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the upper half of the swing
xn_park vpre fb_b head vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ vpre is low, so the nfet alone conducts

* resistor string
* R(k) = 10k + k 180k follows the settling window of 7u-3 cycles between arm and s2.
xr_base head n0 vss sky130_fd_pr__res_high_po_0p35 l=10 $ base, the preamp's 72 kOhm and the switches add to it at code 0
xr_bit0 n0 n1 vss sky130_fd_pr__res_high_po_0p35 l=180 $ one code step, 7 cycles of window over 6.2 time constants
xr_bit1 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=360 $ two code steps
xr_bit2 n2 out vss sky130_fd_pr__res_high_po_0p35 l=720 $ four code steps

* segment bypass
xn_short0 n0 tau0_b n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 3 kOhm, a closed string must reach code 0
xp_short0 n0 tau0 n1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs the nfet over the swing
xn_short1 n1 tau1_b n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
xp_short1 n1 tau1 n2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as bit 0
xn_short2 n2 tau2_b out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as bit 0
xp_short2 n2 tau2 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as bit 0

* filter capacitor
xc_filter out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, the CDS load supplies the rest

* estimated wire loads
cwire_head head vss 3f
cwire_out out vss 8f
.ends chiq_lpf
