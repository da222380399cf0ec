* chiq_cds
.subckt chiq_cds vdd vss in col vbp s1 s1_b s2 s2_b rst rst_b pre long_slot long_slot_b

* clamp
* x clamps to vss, which takes the dumped charge without memory and adds no bias noise.
* C1 is a part that is always in and a part that long_slot adds at codes 1 to 7, so that the preamp output
* drives less of it at code 0 after fb closes.
xc_clamp x in sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ C1 1.2 pF at code 0, large enough for a C2 part that shunts y without a switch
xc_clamp_extra clamp_plate in sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3 $ 1.74 pF more at codes 1 to 7, C1 2.94 pF there
xn_clamp x s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a few ns with C1, leaks a few pA at 85 C

* clamp extra part
* The metal3 plate stays on the driven filter output and the capm plate is switched to x. At code 0 the capm
* plate is grounded while pre is high, when the filter rests at vpre, and floats otherwise. The part then holds
* about vpre, as after a long slot's clamp, so a change to a long code does not draw its charge through the
* filter resistors, and the floating plate, from about 50 mV under vss to the top of the swing less vpre,
* loads the filter with its parasitics alone.
xn_clamp_extra clamp_plate long_slot x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ x stays under 0.85 V, where the nfet conducts
xn_clamp_rest clamp_plate long_slot_b clamp_ground vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, isolates the plate from pre's edges at the long codes
xn_clamp_refresh clamp_ground pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the part moves only a few mV of charge each slot

* hold
xn_hold x s2 y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, y stays under 0.75 V where the nfet conducts
xp_hold x s2_b y vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt, conducts only near the top of y
xc_hold y vss sky130_fd_pr__cap_mim_m3_1 w=8.86 l=8.86 $ 0.16 pF, with the switches and wiring on x and y C1/C2 is that of codes 1 to 7
xc_hold_extra y hold_plate sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF more at codes 1 to 7 for its kT/C, C2 0.46 pF there, which code 1's settling at s2 allows

* hold extra part
* The metal3 plate is switched to vss, where a grounded nfet conducts fully at every level of y, so the noise
* of the part's internal mode lies far above the column's bandwidth. At code 0 the plate rests on y. Left
* floating at vss when the code falls to 0 with a residue held, it would be pushed below vss as y returns.
xn_hold_extra hold_plate long_slot vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 300 Ohm
xn_hold_rest hold_plate long_slot_b y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, conducts while y is near vss, and the part itself carries the plate with y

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
* The metal3 plates of C1 face the driven filter output, so their 20 fF to substrate is counted there.
cwire_in in vss 25f
cwire_x x vss 15f
cwire_y y vss 5f
cwire_clamp_plate clamp_plate vss 3f
cwire_hold_plate hold_plate vss 8f
cwire_col col vss 20f
.ends chiq_cds
