* chiq_pump
.subckt chiq_pump vdd vss in agnd vpump q q_b

* pump capacitor
* The capm plate is on in and the metal3 plate is switched, so the plate parasitic loads the switches.
xc_pump in bottom sky130_fd_pr__cap_mim_m3_1 w=2.82 l=2.82 $ 17.5 fF, 21 fC at 1.2 V

* plate to agnd
xn_ground bottom q_b agnd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of fF settle in well under a ns
xp_ground bottom q agnd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pairs the nfet

* plate to vpump
xn_pump bottom q vpump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pairs the pfet
xp_pump bottom q_b vpump vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes 1.2 V where the nfet cannot

.ends chiq_pump
