* chiq_lpf
.subckt chiq_lpf vdd vss in out vpre fb fb_b tau0 tau0_b tau1 tau1_b tau2 tau2_b

* input steering
* The filter rests at vpre while the preamp is in reset and joins the preamp output when fb closes.
* Its state then matches the new baseline, so neither the clamp nor the threshold reference sees the reset step.
xn_join in fb head vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the only resistance at code 0 besides the preamp's own
xp_join in fb_b head vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the upper half of the swing
xn_park vpre fb_b head vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ vpre is low, so the nfet alone conducts

* resistor string
* The short codes take first, second or both resistors and bypass the long one, and every code from 4 up
* takes all three, 330 kOhm. That is over three times the preamp's output resistance, so the comparator,
* which watches the preamp output, sees most of a charge step at once.
* res_high_po_0p35 measures 995 Ohm per um plus 967 Ohm of contacts at tt, and each value below counts both.
xr_first head first vss sky130_fd_pr__res_high_po_0p35 l=89.5 $ 90 kOhm, code 1 alone
xr_second first second vss sky130_fd_pr__res_high_po_0p35 l=109.6 $ 110 kOhm, code 2 alone, with the first 200 kOhm at code 3
xr_long second out vss sky130_fd_pr__res_high_po_0p35 l=129.7 $ 130 kOhm, completes 330 kOhm for codes 4 to 7

* resistor bypass
* The first and second resistors are bypassed only at the short codes, so each bypass is a pair of gates in series.
xn_skip_first head tau0_b skip_first vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm against the 120 kOhm preamp
xp_skip_first head tau0 skip_first vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, its junctions load code 0
xn_short_first skip_first tau2_b first vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the bypass at the long codes
xp_short_first skip_first tau2 first vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs the nfet
xn_skip_second first tau1_b skip_second vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the first bypass
xp_skip_second first tau1 skip_second vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the first bypass
xn_short_second skip_second tau2_b second vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the first bypass
xp_short_second skip_second tau2 second vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the first bypass
xn_skip_long second tau2_b out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the first bypass
xp_skip_long second tau2 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the first bypass

* filter capacitors
* Each capacitor keeps its capm plate on out and has its metal3 plate switched to vss. A grounded nfet
* conducts fully at every level of out, so its noise with the capacitor lies far above the CDS bandwidth.
xc_first out plate_first sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF by tau0
xn_first plate_first tau0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 100 Ohm
xc_second out plate_second sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 0.4 pF by tau1
xn_second plate_second tau1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 100 Ohm
xc_long out plate_long sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF by tau2, with the other two 0.5 to 1.1 pF at codes 4 to 7
xn_long plate_long tau2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 100 Ohm

* estimated wire loads
cwire_head head vss 3f
cwire_first first vss 3f
cwire_second second vss 3f
cwire_out out vss 8f
.ends chiq_lpf
