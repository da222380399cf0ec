* chiq_bias
.subckt chiq_bias vdd vss iref vsink vbn vbp vthreshold vcn vcp vpre vclamp

* reference diode
* The reference shares the preamp sink's long geometry, so the preamp mirrors it 16 to 1.
xm_reference iref iref reference_source vss sky130_fd_pr__nfet_01v8 w=1.625 l=10 ad=0.47 as=0.47 pd=3.83 ps=3.83 $ 2 uA at 0.3 V overdrive, a sixteenth of the preamp sink
xr_reference reference_source vss vss sky130_fd_pr__res_high_po_0p35 l=48 $ 0.1 V at 2 uA, the same degeneration as the preamp sink
xr_filter iref vsink vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kOhm, keeps switching kicks off the reference

* pmos mirror gate
xm_pdiode_sink vbp vsink pdiode_source vss sky130_fd_pr__nfet_01v8 w=1.625 l=20 ad=0.47 as=0.47 pd=3.83 ps=3.83 $ half the reference by length, 1 uA
xr_pdiode_source pdiode_source vss vss sky130_fd_pr__res_high_po_0p35 l=96 $ 0.1 V at 1 uA keeps the ratio to the degenerated reference
xm_pdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbp unit

* threshold current gate
* Seven copies of the comparator's threshold source form the diode, so I_th is a seventh of 1 uA with a large
* matched area behind it, and its ratio does not depend on the short unit devices.
xm_threshold_sink vthreshold vsink threshold_source vss sky130_fd_pr__nfet_01v8 w=1.625 l=20 ad=0.47 as=0.47 pd=3.83 ps=3.83 $ as the pmos mirror sink, 1 uA
xr_threshold_source threshold_source vss vss sky130_fd_pr__res_high_po_0p35 l=96 $ 0.1 V at 1 uA keeps the ratio to the degenerated reference
xm_threshold1 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_th device copy
xm_threshold2 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_th device copy
xm_threshold3 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_th device copy
xm_threshold4 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_th device copy
xm_threshold5 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_th device copy
xm_threshold6 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_th device copy
xm_threshold7 vthreshold vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_th device copy

* nmos unit gate
xm_ndiode_source vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbp unit, 1 uA
xm_ndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbn unit

* pmos cascode gate
* The replica source sits 0.2 V under vdd, which becomes the drain voltage of the preamp input device.
xr_headroom vdd replica_top vss sky130_fd_pr__res_high_po_0p35 l=200 $ 0.2 V at 1 uA
xm_preplica vcp vcp replica_top vdd sky130_fd_pr__pfet_01v8 w=3.12 l=1 ad=0.9 as=0.9 pd=6.82 ps=6.82 $ preamp pmos cascode at 1/32 of its width
xm_preplica_sink vcp vsink preplica_source vss sky130_fd_pr__nfet_01v8 w=1.625 l=20 ad=0.47 as=0.47 pd=3.83 ps=3.83 $ long and quiet, its noise reaches the output through the input device's drain
xr_preplica_source preplica_source vss vss sky130_fd_pr__res_high_po_0p35 l=96 $ 0.1 V at 1 uA keeps the ratio to the degenerated reference

* nmos cascode gate
* The replica source sits on the floor resistor, which the vpre string also feeds, at the drain voltage of the preamp sink.
xm_nreplica_source vcn vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10.75 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven I_th copies, 1 uA from long quiet devices
xm_nreplica vcn vcn floor vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ preamp nmos cascode at 1/32 of its width

* vpre string
xm_string_source vpre vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10.75 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven I_th copies, 1 uA from long quiet devices
xr_vpre vpre floor vss sky130_fd_pr__res_high_po_0p35 l=170 $ vpre 0.17 V over the floor, which splits the swing's headroom between the two cascodes
xr_floor floor vclamp vss sky130_fd_pr__res_high_po_0p35 l=150 $ floor 0.55 V at 2 uA, the sink stays saturated over its 0.1 V degeneration so vcn noise stays out
xr_vclamp vclamp vss vss sky130_fd_pr__res_high_po_0p35 l=125 $ vclamp 0.25 V, low enough for the column follower at 1.7 V
xc_vpre vpre vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF absorbs the plate and filter charge at reset

* estimated wire loads
cwire_vsink vsink vss 5f
cwire_vbn vbn vss 5f
cwire_vcn vcn vss 3f
cwire_vcp vcp vss 3f
cwire_vpre vpre vss 3f
.ends chiq_bias
