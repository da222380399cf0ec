* chiq_cds
.subckt chiq_cds vdd vss in col vbp s1 s1_b s2 s2_b rst rst_b

* clamp
* x clamps to vss, which takes the dumped charge without memory and adds no bias noise.
xc_clamp x in sky130_fd_pr__cap_mim_m3_1 w=38.2 l=38.2 $ C1 2.9 pF, gain near 0.91, the long codes' clamp phase still settles through 330 kOhm
xn_clamp x s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a few ns with C1, leaks a few pA at 85 C

* hold
xn_hold x s2 y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, y stays under 0.75 V where the nfet conducts
xp_hold x s2_b y vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt, conducts only near the top of y
xc_hold y vss sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 $ C2 0.25 pF, the 4 us slot's settling limits C1 in series with C2

* return of the held charge
* While rst is high the filter returns to vpre and C2 rejoins x, so x and y carry their previous charge back
* through C1. At the next clamp x is within a few mV of vss whatever the previous residue was.
xn_return x rst y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, x and y are near vss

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
* The metal3 plate of C1 faces the driven filter output, so its 20 fF to substrate is counted there.
cwire_in in vss 25f
cwire_x x vss 15f
cwire_y y vss 5f
cwire_col col vss 20f
.ends chiq_cds
