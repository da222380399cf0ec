* chiq_preamp
.subckt chiq_preamp vdd vss in out plate vsink vbp vcp rst rst_b

* input side
xm_input drain in vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.6 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 0.4 pF gate towards the flicker optimum for 2 pF, gm near 0.6 mS at 40 uA
xm_pcascode out pcascode_held drain vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ weak inversion for 0.15 V at the top of the swing, long for gain

* load side
xm_ncascode out ncascode_gate source vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion for 0.1 V at the bottom, long for gain, and no wider, since its gate slows the booster after the fb step
xm_sink source sink_held degeneration vss sky130_fd_pr__nfet_01v8 w=1.625 l=10 m=40 ad=0.47 as=0.47 pd=3.83 ps=3.83 $ 40 reference units, 40 uA at 0.2 V overdrive, its 5 pF gate holds its own bias
xr_degeneration degeneration vss vss sky130_fd_pr__res_high_po_0p35 l=3.97 $ 4.9 kOhm with the 963 Ohm contact term, 0.2 V at 40 uA cuts the sink's noise current

* cascode regulation
* The booster holds the sink drain at its own Vgs, so the nmos cascode keeps its gain down to 0.1 V across it.
xm_boost ncascode_gate source vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.43 V of Vgs at tt, 0.23 V over the sink degeneration, long for its gain
xm_boost_load ncascode_gate load_held vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for the booster's gain, 0.83 uA from vbp

* sink bias hold
* The sink gate samples its bias while rst is high and holds it through the slot, so bias noise freezes into
* an offset that the CDS removes, where it would otherwise pass the 20 to 1 mirror. The other held gates do the same.
xn_sink_sample vsink rst sink_held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the sink gate is 5 pF
xp_sink_sample vsink rst_b sink_held vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pairs the nfet
xn_pcascode_sample vcp rst pcascode_held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp_pcascode_sample vcp rst_b pcascode_held vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pairs the nfet
xc_pcascode_hold pcascode_held vdd sky130_fd_pr__cap_mim_m3_1 w=56 l=56 $ 6.3 pF to vdd, ten times the cascode gate, so the output moves it little through Cgd
xn_load_sample vbp rst load_held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp_load_sample vbp rst_b load_held vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pairs the nfet
xc_load_hold load_held vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF to vdd, many times the load gate

* feedback capacitor
* The capm plate is on in and the metal3 plate on plate, so the plate parasitic loads the output side.
xc_feedback in plate sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ Cf 45 fF at tt
.ends chiq_preamp
