* chiq_comparator
.subckt chiq_comparator vdd vss sense vbn vthreshold refclr refclr_b refchg refchg_b trip vpre rst

* threshold current
xm_ith ith vthreshold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.46 l=18.6 ad=1 as=1 pd=7.5 ps=7.5 $ one of eight matched copies, the bias holds the other seven as its diode, three times the area of w=2 l=10.75 at its W/L because the copies' mismatch set most of the threshold spread

* current steering
xn_charge ith refchg vr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum junction on vr
xp_charge ith refchg_b vr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ conducts near the top of vr
xn_dump ith refchg_b dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dump sits low, so the nfet alone conducts
xm_dump dump dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds ith near the baseline while idle

* reference clear
xn_clear sense refclr vr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum injection and junction on vr
xp_clear sense refclr_b vr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pairs the nfet

* reference park
* While rst is high C_r rests on vpre, near the next baseline, so refclr takes little charge from the
* preamp output. Cleared straight from the last slot's reference it kicked the output by tens of mV.
xn_park vr rst vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum junction on vr, vpre is low so the nfet alone conducts

* reference capacitor
* The capm plate faces vr and the metal3 plate sits on vss, so the plate parasitic stays off vr.
xc_ref1 vr vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ one Cf unit
xc_ref2 vr vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ second Cf unit

* input stage
* vr drives the diode side of the load, whose drain barely moves, so the trip kicks little charge back into C_r.
xm_tail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three vbn units, 3 uA for speed
xm_ref mirror vr tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate area for offset, weak inversion
xm_sense first sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm_ref
xm_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low W/L, small gm against the pair
xm_load first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm_diode

* swing clamp
* Below the trip point first would rest at vdd and take most of the delay to come down, so it is held about one Vsg above mirror.
xm_clamp mirror mirror first vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off near balance, where first equals mirror

* hysteresis
* A tripped comparator sinks extra current from the first stage, so only the falling trip point moves.
xn_hold first trip hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xm_hold hold vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit, some 15 mV of hysteresis

* second stage
xm_gain second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.84 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate, so first slews fast
xm_sink second vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one vbn unit

* output buffer
xn_shape shaped second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crowbar current on slow edges
xp_shape shaped second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the nfet
xn_drive trip shaped vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the and2 input
xp_drive trip shaped vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ balanced edges

.ends chiq_comparator
