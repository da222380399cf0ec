* chiq_bias
.subckt chiq_bias vdd vss iref vsink vbn vbp vthreshold vcp vpre

* reference diode
* The reference is two units of the preamp sink's long geometry, so the preamp mirrors it 20 to 1.
xm_reference_a iref iref reference_source vss sky130_fd_pr__nfet_01v8 w=1.625 l=10 ad=0.47 as=0.47 pd=3.83 ps=3.83 $ 1 uA at 0.2 V overdrive, one sink unit
xm_reference_b iref iref reference_source vss sky130_fd_pr__nfet_01v8 w=1.625 l=10 ad=0.47 as=0.47 pd=3.83 ps=3.83 $ second unit, its own mismatch draw
xr_reference reference_source vss vss sky130_fd_pr__res_high_po_0p35 l=97.8 $ 98 kOhm with the 963 Ohm contact term, twenty times the sink degeneration, 0.2 V at 2 uA
xr_filter iref vsink vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kOhm with the contact term, keeps switching kicks off the reference

* pmos mirror gate
xm_pdiode_sink vbp vsink pdiode_source vss sky130_fd_pr__nfet_01v8 w=1.625 l=10 ad=0.47 as=0.47 pd=3.83 ps=3.83 $ one reference unit, 1 uA
xr_pdiode_source pdiode_source vss vss sky130_fd_pr__res_high_po_0p35 l=196.5 $ 196 kOhm with the contact term, twice the reference's, 0.2 V at 1 uA
xm_pdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbp unit

* threshold current gate
* Seven copies of the comparator's threshold source form the diode, so I_th is a seventh of 1.08 uA with a large
* matched area behind it, and its ratio does not depend on the short unit devices. The copies have three times
* the area of w=2 l=10.75 at the same W/L, because the ratio's mismatch set most of the threshold spread.
xm_threshold_sink vthreshold vsink threshold_source vss sky130_fd_pr__nfet_01v8 w=3.51 l=20 ad=1.02 as=1.02 pd=7.6 ps=7.6 $ 1.08 uA, 8% over a unit so the threshold centres on the drawn comparator, four times a unit's area since I_th sets the threshold
xr_threshold_source threshold_source vss vss sky130_fd_pr__res_high_po_0p35 l=181.8 $ 182 kOhm with the contact term, 0.2 V at 1.08 uA
xm_threshold1 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=18.6 ad=1 as=1 pd=7.5 ps=7.5 $ I_th device copy
xm_threshold2 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=18.6 ad=1 as=1 pd=7.5 ps=7.5 $ I_th device copy
xm_threshold3 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=18.6 ad=1 as=1 pd=7.5 ps=7.5 $ I_th device copy
xm_threshold4 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=18.6 ad=1 as=1 pd=7.5 ps=7.5 $ I_th device copy
xm_threshold5 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=18.6 ad=1 as=1 pd=7.5 ps=7.5 $ I_th device copy
xm_threshold6 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=18.6 ad=1 as=1 pd=7.5 ps=7.5 $ I_th device copy
xm_threshold7 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=18.6 ad=1 as=1 pd=7.5 ps=7.5 $ I_th device copy

* nmos unit gate
xm_ndiode_source vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbp unit, 1 uA
xm_ndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbn unit

* pmos cascode gate
* The replica source sits 0.27 V under vdd, which becomes the drain voltage of the preamp input device.
xr_headroom vdd replica_top vss sky130_fd_pr__res_high_po_0p35 l=269.3 $ 269 kOhm with the 963 Ohm contact term, 0.27 V at 1 uA across the input device
xm_preplica vcp vcp replica_top vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ preamp pmos cascode at 1/40 of its width and current
xm_preplica_sink vcp vsink preplica_source vss sky130_fd_pr__nfet_01v8 w=1.625 l=10 ad=0.47 as=0.47 pd=3.83 ps=3.83 $ one reference unit, 1 uA
xr_preplica_source preplica_source vss vss sky130_fd_pr__res_high_po_0p35 l=196.5 $ 196 kOhm with the contact term, twice the reference's, 0.2 V at 1 uA

* vpre string
* vpre sits a fixed step over a replica of the regulated sink drain, so it follows the booster's Vgs at
* every corner. At the start of each slot the parked filter and the plate of Cf bring the last residue onto
* vpre, and at code 0 pre falls 300 ns later, so the string runs at twice the unit current and half the
* resistance to return vpre within that time whatever the last slot held.
xm_string_source vpre vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=18.6 m=14 ad=1 as=1 pd=7.5 ps=7.5 $ fourteen I_th copies at their size, 2.16 uA from long quiet devices
xr_vpre vpre replica_drain vss sky130_fd_pr__res_high_po_0p35 l=67.0 $ 67.6 kOhm with the contact term, vpre about 0.17 V over the sink drain at 2.16 uA, as low as the nmos cascode allows at vpre - 50 mV so the top of the swing keeps its gain at 1.7 V
xm_boost_replica replica_drain replica_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the width at twice the current, so its Vgs stays that of the booster
xc_vpre vpre vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF absorbs the plate and filter charge at reset


* estimated wire loads
cwire_vsink vsink vss 5f
cwire_vbn vbn vss 5f
cwire_vcp vcp vss 3f
cwire_vpre vpre vss 3f
.ends chiq_bias
