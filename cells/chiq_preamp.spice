* chiq_preamp
.subckt chiq_preamp vdd vss in out plate vsink vcn vcp rst rst_b

* input side
xm_input drain in vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ 0.2 pF gate for 1/f, gm 0.5 mS for white noise
xm_pcascode out vcp drain vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ wide for 0.2 V at the top of the swing, long for gain

* load side
xm_ncascode out vcn source vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion for 0.2 V at the bottom, long for gain
xm_sink source sink_held degeneration vss sky130_fd_pr__nfet_01v8 w=1.625 l=10 m=16 ad=0.47 as=0.47 pd=3.83 ps=3.83 $ 16 reference copies, 32 uA, 0.3 V overdrive keeps its gm and 1/f low
xr_degeneration degeneration vss vss sky130_fd_pr__res_high_po_0p35 l=3 $ 3 kOhm, 0.1 V at 32 uA cuts the sink's noise current by a third

* sink bias hold
* The sink gate samples its bias while rst is high and holds it on its own 2 pF through the slot.
* Bias noise then freezes into an offset that the CDS removes, where it would otherwise pass the 16 to 1 mirror.
xn_sink_sample vsink rst sink_held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the sink gate is 2 pF
xp_sink_sample vsink rst_b sink_held vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pairs the nfet

* feedback capacitor
* The capm plate is on in and the metal3 plate on plate, so the plate parasitic loads the output side.
xc_feedback in plate sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ Cf 45 fF at tt

* estimated wire loads
cwire_in in vss 5f
cwire_drain drain vss 3f
cwire_out out vss 5f
cwire_plate plate vss 3f
.ends chiq_preamp
