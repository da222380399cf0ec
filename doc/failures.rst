Design failures
===============

Each entry names what failed in simulation or at build time, its cause and the fix. Figures come from runs
at the corner named, on the schematic unless the entry names the extracted core.

Preamplifier and bias
---------------------

Bias noise through the sink mirror
   The first noise estimate at tt was 751 e-. The preamp sink mirrored the 2 uA reference 16 to 1, so the
   reference diode's noise and the 20 kOhm gate filter reached the output sixteen times over. The sink
   gate now samples its bias while rst is high and holds it through the slot, so bias noise freezes into an
   offset that the CDS removes. The estimate fell to 190 e-.

Floating nmos cascode gate
   Holding the nmos cascode gate as well left it without an ac ground. It followed its source through Cgs,
   and the charge gain fell from 20.4 to 12.1 mV/fC. The nmos cascode gate is driven from vcn again.

Sink at the edge of saturation
   With the sink drain at 0.36 V the sink was barely saturated, its output resistance was low, and vcn
   noise reached the filter output with a gain of 1.2 at 100 kHz. The bias floor moved to 0.45 V and vpre to
   about 0.6 V, which cut the estimate from 190 to 163 e-.

Mirror lengths that differ
   A vbp diode of w=8 l=8 mirrored into w=2 l=2 lvt units gave 1.6 times the intended current, because the
   short lvt device has a lower threshold, and vpre rose to 0.83 V. The vbp diode is a unit again. The
   threshold current gets its own diode of seven copies of the comparator's I_th device instead.

Noise above 150 e- at the hot corners
   After the sink hold the estimate was 150 e- at tt and 176 e- at ff_hot. Three attempts followed. Holding
   the column source gate and feeding vcn and vpre from long quiet devices gave 143 and 173 e-. Degenerating
   the sink and its long mirrors with res_high_po (0.1 V at 32 uA) gave 132 and 155 e-. Holding the nmos
   cascode gate on a 2 pF capacitor gave 132 and 154 e- but cost 7 dB of open-loop gain, so it was dropped.
   The remaining noise is the input device, the sink and the pmos cascode bias, and the row stays in
   signoff/pending.

Bias noise through the cascode gates
   The review of the first cut found about 77 e- of bias noise at ff_hot through vcp and vcn, because the
   input device had 0.17 V across it and the sink sat near triode. Holding both cascode gates on capacitors
   of five times their gate removed it, but the preamp then lost its gain at the bottom of the swing (see
   below). The pmos cascode gate and the booster load gate are now held, and the nmos cascode gate is driven
   by the booster, which leaves no bias device among the ten largest contributors.

Stack levels from a resistor string
   With vpre lowered to 0.55 V and the sink drain set by the floor of the bias string, the nmos cascode had
   0.08 V across it at vpre - 50 mV and the open-loop gain there fell to 31 to 42 dB. A booster now holds
   the sink drain, and vpre is a fixed step over a replica of the booster.

Booster on the degeneration node
   The first booster had its source on the sink's degeneration. Its 0.47 V of Vgs, body effect included,
   stood on 0.19 V and put vpre at 0.8 V, so the gain at vpre + 0.85 V fell to 28 dB at tt. The booster's
   source is now at vss, where its Vgs still leaves the sink 0.25 V over its degeneration.

Large booster
   A booster of w=16 l=4 for low flicker raised its own contribution from 25 to 55 e- at ff_hot, because its
   gm fell and its noise reaches the output through the sink's output conductance. The booster is w=4 l=1,
   and its load's gate is held so the bias diode's noise stays out.

Threshold spread after the sink change
   Halving the gate area of the reference and the threshold mirror for the new sink overdrive raised the
   threshold spread to 4.5% over 29 mismatch samples against 2.67%. The reference is two sink units again,
   and the threshold mirror has four times the area of a unit.

Open-loop gain short of 85 dB
   The telescopic stack has about 0.2 V for each device at the ends of the swing, where the kit's devices give
   gm/gds of 30 to 90, and at 1.7 V vpre + 0.85 V leaves the two pmos devices under 0.25 V. Three attempts
   are recorded, each from the loop bench on the schematic at the four locked corners. The first cut gave 51
   to 74 dB at vpre - 50 mV and saturated at vpre + 0.85 V. Held cascode gates with a lower vpre gave 31 to
   43 dB at vpre - 50 mV. The regulated nmos cascode gives 61 to 84 dB at vpre - 50 mV, 79 to 81 dB with the
   output at 29 fC, and 38 to 76 dB at vpre + 0.85 V. The rows stay open in signoff/pending, and the residue
   bench holds the linearity that the gain was asked for.

Open-loop gain at 1.7 V with low MIM
   At 1.7 V with the MIM and resistors at their low corner, 31 fC puts out 0.81 V over vpre, and the residue
   left its line by 0.31% of 42 fC. Three attempts of a second round were run with the preamp fixture of
   benches/headroom.sp on the schematic at the four locked corners and at both ends of that crossing, with
   the held gates floating as they do in a slot. The release gave 73.3 dB at vpre - 50 mV at ff_hot and
   41.5 dB at vpre + 0.8 V at the cold crossing. Holding the input device's drain 0.17 V under vdd instead
   of 0.27 V took the input device out of saturation, and the gain at vpre fell by 6 to 10 dB at every
   corner. A pmos cascode of twice the width lost 1 to 3 dB at the top, because its held gate couples more
   of out. A booster of w=8 l=2 on a w=4 l=4 load, an nmos cascode of twice the width and vpre 0.17 V
   instead of 0.19 V over the sink drain gave 75.7 dB at vpre - 50 mV at ff_hot and 51.6 dB at
   vpre + 0.8 V at the cold crossing, and on the extracted preamp the residue at that crossing stayed within
   0.089% of 42 fC of its line (configuration crossing, run by hand on commit e0053d0). The wide nmos
   cascode was then dropped (see the next entry), which leaves 71.2 dB at vpre - 50 mV at ff_hot and
   51.8 dB at vpre + 0.8 V at the cold crossing. No corner reaches 85 dB over the whole range. The single
   stage has about 0.7 V between its rails at 1.7 V, and a second stage would need to be non-inverting to
   keep the single pmos input, which leaves no Miller compensation. The open-loop gain rows stay in
   signoff/pending with their figures.

Wide nmos cascode slows the booster
   With the nmos cascode at w=160 its gate doubled to about 2.7 pF on the booster's 1 uA, and after the
   fb step at code 0 the preamp output crept for several hundred ns while the booster recovered. The settle
   bench at code 0 and ff_hot on the schematic gave 55 mV of reference drift and 0.77% of a step unsettled at
   s2 against 0.2%, where the same circuit with the cascode at w=80 gave 37 mV and 0.094%. A booster load of
   twice the current recovered as fast but lifted the sink drain by about 30 mV and cost 6 dB at vpre - 50 mV at
   ff_hot. The nmos cascode stays at w=80.

Reset-loop margin
   Enlarging the cascodes put their gate-capacitance poles near 100 MHz, and the unity-feedback loop through
   rst fell to 44 degrees at ss_hot. Doubling the rst gate width restored 61 degrees.

Comparator and threshold
------------------------

Minimum length of the lvt pfet
   pfet_01v8_lvt has no model below l=0.35, so every transmission gate pairs a 0.15 um nfet with a 0.35 um
   lvt pfet.

Reference kick at refclr
   refclr joined C_r, still at the last slot's reference some 0.6 V over the baseline, to the preamp output,
   and the output took the charge and recovered through the loop while refclr was closed. At code 0 and
   ff_hot the settle bench on the schematic gave 73 mV of reference drift. C_r now rests on vpre while rst
   is high, so refclr meets a few mV, and the same run gave 55 mV. Resting the filter's unused capacitors on
   the filter output changed nothing there and was not kept.

Slow comparator
   At 10 mV overdrive the first design took 52 to 77 ns, because the first-stage output rested at vdd and
   slewed 0.85 V on a small current. A clamp to the mirror node and a smaller second-stage gate gave 12 ns.

Threshold spread
   With a single unit-size diode behind I_th the threshold spread was 5.85% over 30 mismatch samples against
   2.67%. The diode behind I_th is now seven copies of the I_th device.

Threshold spread over its mismatch budget
   In the CI run of commit a2333e2 the threshold at code 0 and ss_hot stood at 27.37 fC, and three sigma of the
   2.22% spread carried it to 29.2 fC. A scratch deck of the bias and comparator alone, run on their schematics
   over 30 mismatch samples at tt, split the 2.04% spread of its trip level into 1.88% from the ratio of xm_ith
   to its seven diode copies, 0.44% from the threshold sink's current and 0.48% from the comparator's 3.0 mV
   offset. The eight copies and the string source are now w=3.46 l=18.6 in place of w=2 l=10.75, three times
   the area at the same W/L, which brought the ratio to 1.08% and the trip level to 1.29% in that deck. On the
   extracted core the threshold bench over 30 samples then gave 1.50% at tt and 1.47% at ss_hot, and the code 0
   threshold at ss_hot 26.97 fC (commit ffdb18f). The input pair keeps its size, since its share is small and a
   larger gate would add to the comparator's 40.0 ns delay at ss_cold.

Threshold near 34 fC
   The first channel run found the threshold at 34 fC at tt, because the changed vbp diode raised I_th. The
   dedicated threshold diode first had nine copies, which gave 20.8 fC once vpre had moved, and with seven
   copies I_th is a seventh of 1 uA and the threshold 26.6 fC.

Filter and CDS
--------------

Slot history in the clamp
   In the first whole-channel run the residue of one slot moved the next slot's baseline by up to 0.3 fC. X
   follows the filter only through C1, so after s2 opens it keeps a trace of the last residue, and closing s1
   stepped the filter node. With 1.27 MOhm in front of a 2 pF clamp capacitor the filter took 2.7 us to
   recover, longer than the clamp phase. The filter now has its own 1.15 pF capacitor, R is 330 kOhm at code
   7 and C1 is 1.5 pF, so the step decays within the clamp phase.

Short slots remember the previous residue
   In 4 us slots the chain erred by 2.2 to 2.6% of full scale, and the reference baseline drifted by up to
   20 mV at ff_hot. The clamp step carried about a fifth of the previous residue, because C2's charge was
   dumped through s1 into vclamp, which also took vpre's kicks. C2 now returns its charge through C1 while rst
   is high, and x clamps to vss, so x starts each clamp within a few mV of vss whatever the last residue was.
   vclamp and its bias branch are gone.

Hold capacitor too large for code 0
   With C2 at 0.9 pF, three times the old value for its kT/C, code 0 left 4.6% of the signal unsettled at
   s2 at ss_hot. Code 0 needs the CDS load under about 0.26 pF, so C2 is 0.25 pF and only C1 grew, to
   2.9 pF. A C1 of 4.4 pF gave the long codes a 2.3 us clamp time constant through 330 kOhm and 11 mV of
   clamp drift at ss_hot.

Code 0 baseline after the fb step
   At fb the preamplifier output falls from its reset level, near vdd - Vsg of the input device, to vpre,
   about 0.5 V at ff_hot, and at code 0 it drags C1 through the filter's switches. refclr comes one cycle
   later, so the reference takes an unsettled baseline (37.9 mV of drift at ff_hot). Three attempts were
   run on the schematic at the four locked corners. C1 of 1.5, 2.9 and 4.4 pF was the first, a join of the
   filter delayed by 50 to 250 ns the second, and a 30 kOhm base resistor in the filter the third. The best
   gave 12.4 mV of reference drift. The reference drift, the clamp drift and the 4 us reconstruction stayed
   open until the CDS capacitors were switched by slot code, which closed the last two. On the extracted core
   (commit 2e9ff31) the clamp drift is at most 6.9 mV at every code and locked corner, and the 4 us slots
   reconstruct to 0.06 to 0.18% of 42 fC. The threshold row in 4 us slots holds what the reference drift does
   to the pump.

Code 0 reference after the capacitor split
   Switching C1 and C2 by slot code settled the filter output at code 0 but not the preamplifier output,
   which the reference copies. With a fixed C1 part of 0.3 pF the settle bench on the extracted core at
   ff_hot (commit 222ec34) gave 40.3 mV of reference drift at code 0, against 31.2 mV with the single 2.9 pF
   capacitor, while the clamp drift there fell from 12.0 to 2.3 mV. Three attempts were run on the
   extracted core at ff_hot with the settle bench's deck cut to code 0, with the fixed part of C1 at 0.15 pF
   (37.4 mV), 0.8 pF (43.3 mV) and 1.2 pF (41.8 mV). Without the CDS on the filter output the drift was
   32.3 mV, and with the CDS of commit 222ec34 but no refclr pulse it was 19.4 mV. The drift therefore
   comes from the preamplifier's own closed-loop settling after fb, with a time constant near 110 ns, and
   from C_r, which still holds the previous slot's reference when refclr connects it to the output. rst, pre
   and fb one cycle earlier at code 0 gave 28.5 mV. The design keeps the 1.2 pF part for the noise (below).
   Its code 0 drift was 41.9 mV at ff_hot, 19.8 mV at tt, 19.6 mV at ss_hot and 4.8 mV at ss_cold (commit
   2e9ff31). Parking C_r on vpre while rst is high (see Reference kick at refclr) then gave 34.8 mV at ff_hot
   and 9.7 mV at ss_hot (commit a5888c3), and rst, pre and fb two cycles earlier at code 0 gave 5.1 mV at
   ff_hot and 1.0 mV at ss_hot, on the bench's phase sources. The controller now ends rst at cycle 2 in the
   4 us slot.

Reference drift at the long codes
   The settle bench prints every code, and at ff_hot codes 4 to 7 drift 11.4 to 11.9 mV under the reference
   against 10 mV (commits 222ec34 and 2e9ff31, extracted core). A run of code 7 with the single capacitors of
   commit 5ab263b gave 11.5 mV, so the worst code, code 0, had hidden it. When refclr connects C_r it brings
   the previous reference onto the preamplifier output, which is still about 12 mV high when refclr falls a
   cycle later. At ss_hot the same codes drift 8.6 to 8.9 mV. C_r now rests on vpre while rst is high, so
   refclr meets only a few mV, and the worst drift under the reference over every code and corner fell to
   5.1 mV at ff_hot at code 0 (CI run of commit 430a2e0, extracted core). The row is met and left
   signoff/pending with that run.

Acquisition noise at y with a small fixed C2
   With C2 made of a 36 fF part and a 0.65 pF part switched to vss, the noise bench at tt on the extracted
   core (commit 222ec34) gave no value, because the decade up to 10 THz held 11.6% of the acquisition
   variance at y. Above the switched part's corner only the fixed part shunts y, so the follower's gate
   noise stayed flat there, and the switched part's own mode put 2e-8 V² on y between 10 MHz and 10 GHz,
   three times kT/C2. Neither moves charge onto the island that s2 samples. Taking the acquisition at x did
   not converge either (16.4%), because the filter capacitors' switches reach x unfiltered. The fixed part
   of C1 is now 1.2 pF, so that C2's fixed part is 0.16 pF for the same ratio. The switches of C2's extra
   part are left out of the acquisition with the hold switch, since the charge that s2 freezes has the
   variance kT times all of C2 whatever they do.

Code 1 settling with the larger C2
   With C2 at 0.68 pF at codes 1 to 7, code 1 left 0.38% of a pumped step unsettled at s2 at ss_hot against
   0.2% (settle bench, extracted core, commit 222ec34), because C1 in series with C2 loads its 90 kOhm filter.
   Runs of code 1 alone at ss_hot on the extracted core, with the 1.2 pF fixed part of C1, gave 0.385% with
   C2 at 0.68 pF, 0.184% at 0.52 pF and 0.086% at 0.40 pF. C2 is 0.46 pF at codes 1 to 7, which gave 0.125%
   (commit 2e9ff31).

First slot after a change from code 0
   A slot at code 1 right after code 0 read 1.28 fC high at tt (3.04% of 42 fC) and one at code 7 read 0.40 fC
   high, and both were flagged valid (code_change bench, extracted core, commit b5f42b6). At code 0 C1's extra
   part rested with both plates on the filter output and held no charge. When long_slot joined it to x, x rose
   to about 0.3 V, and the clamp then drew about 1 pC through the filter resistors. The filter output
   recovered with a time constant near 1.1 us, so the baseline and the signal read after s1 both carried part
   of that recovery, most at the short codes. Earlier slot runs held one code from power-up, and the
   controller bench runs on the model, which keeps no state of C1's parts. The part's capm plate now rests on
   vss while pre is high at code 0 and floats otherwise, so it enters a long code holding about vpre, and the
   same slot read 0.02 fC low at tt.

Filter too slow at codes 0 and 1
   The first string with a 44 kOhm base settled 504 ns at ss_hot for code 0 against a 400 ns window. The
   base was cut and the short codes drop the filter capacitor.

Lag after bright slots at code 0
--------------------------------

vpre kicked by the last residue
   An empty 4 us slot after a pumped 42 fC slot read 0.114% of 42 fC more than one after an empty slot at
   ff_hot, against 0.1%, and 0.025%, 0.021% and 0.053% at tt, ss_cold and ss_hot (lag bench, extracted
   core, commit e454d22). The input was within 0.15 mV of its idle level when rst fell after either slot, so
   the reset itself was not the cause. When fb opens, the parked filter and C_r, and a cycle later the plate
   of Cf, bring the last slot's levels onto vpre, which returns through the 135 kOhm string with a time
   constant near 230 ns, while pre falls 300 ns into the 4 us slot. At ff_hot vpre stood 38 mV higher when
   pre fell after a full-scale slot than after an empty one, the baseline after fb stood 57 mV higher, and
   it settled differently under the CDS (the lag bench's deck run by hand with every node saved, commit
   e454d22). In hand runs of the same deck at ff_hot, vpre held by an ideal 1 uF capacitor gave a lag of
   -0.030%, only the filter parked on an ideal copy of vpre gave 0.020%, and slots of 24 fC below the
   threshold left the same baseline as pumped 42 fC slots, so the pump's return plays no part.

rst one cycle longer at code 0
   rst to cycle 3, pre to cycle 4 and fb from cycle 5, with the controller built aside, gave a lag of 0.149%
   at ff_hot (lag bench, commit e454d22). In a hand run of ten slots on the same deck the preamp output
   then drifted 23 mV between the falls of refclr and arm in an empty slot, against 10 mV, because fb comes
   a cycle nearer refclr. It was dropped.

vpre string at twice the current
   The string carries 2.16 uA through 67.6 kOhm over a replica of twice the width, so vpre keeps its level
   and returns twice as fast. The lag fell to 0.069% at ff_hot, 0.028% at ss_hot, 0.010% at tt and 0.008% at
   ss_cold (lag bench, extracted core, commit 64b7e0a). The supply current at tt rose from 58.9 uA in the
   CI run of commit 7b07746 to 60.1 uA (power bench, commit 64b7e0a). A string at four times the current
   gave 0.004% at ff_hot (the lag bench's deck run by hand) but takes 3.2 uA more than the first string,
   most of what the column converter has left, so the string at twice the current is kept. The code 0
   reference drift at ff_hot rose from 5.1 to 7.3 mV under its 10 mV limit (settle bench, commits e454d22
   and 64b7e0a).

Layout
------

Device generators draw at the origin
   The kit's draw procedures paint at the cell origin and return nothing, whatever the box. Each device is
   drawn in a cell of its own and placed.

Magic exits 0 after a script error
   A failed draw left a partial layout and a clean exit status. The script catches every error and exits 1.

Contacts out of step on shared guard rings
   Abutted rings in separate cells cut their contacts on the shared side out of step, which broke licon.2 in
   both decks. Only the right-hand device draws contacts on that side.

Small metal around unused poly contacts
   The generator's unused poly contact leaves 0.29 by 0.23 um of metal1, under m1.6's minimum area. A pad is
   added.

Nwell notches and metal3 notches
   pmos rings of different heights left nwell notches (nwell.2a), and via2 and via3 pads wider than the
   0.3 um tracks left metal3 notches (m3.2). One nwell covers each pmos row, and the tracks are 0.34 um wide.

MIM spacing to tracks
   A MIM bottom plate needs 1.2 um from other metal3, and the capm edge 1.34 um, so tracks that ended under
   an array broke capm.2b and capm.11. Arrays are placed from the true edge of the tracks, 1.6 um clear.

Via1 enclosure off grid
   The sink's 3.195 um ring put its pins half a grid step off, so the via1 cut and its pads rounded apart and
   left 0.025 um of enclosure (met2.5, via.5a). The via procedure snaps its centre to the grid first.

Wire loads in LVS
   The schematics' estimated wire capacitors failed LVS as ideal elements. Drawn leaves have none, and their
   extraction gives the real loads.

Threshold low on the drawn comparator
   The extracted vr node carries 18 fF against the 2 fF estimated, 4.5 fF of it the MIM units' own fringe,
   and the pump threshold fell from about 27 to 23.4 to 25.1 fC. Moving the reference switches beside the vr
   column cut the wiring from 30 to 18 fF. The drawn Cf gains 2.7 fF of fringe as well, and I_th is raised by
   8% to centre the threshold again.

Simulation and benches
----------------------

Flip-flop missing its clock edge
   With a 20 ns output step the latch missed the comparator edge, because the edge crossed in one step. The
   truncation tolerance is tightened with trtol=1 for every run, which resolves the edge at a third of the
   cost of a 2 ns step.

Flip-flop missing its clock edge in one mismatch sample
   One sample of the threshold bench read 31.5 fC against 27 to 29 fC for the rest, and the spread rose to
   4.5%. Probing showed a clean clock edge at the latch and no change at q, and a 5 ns or 10 ns maximum step
   caught the edge. The result also depended on the sign-off's ngspice compatibility mode, which a rerun
   without its spiceinit did not reproduce. The threshold and near-miss benches, whose figure is the latch's
   decision, now limit the step to 10 ns at about 15% more run time. The same limit on the long slot runs
   tripled the chain bench's time, so those keep the default step, and a missed pump there would show as a
   slot in error.

Settle bench judged on the first slot after power-up
   Codes 4 to 7 were judged on the first slot, where x starts wherever the leakage puts it, which gave 17 to
   30 mV of clamp drift with the larger C1. Every code now gets one empty lead slot.

Bias not settled after power-up
   With a 1 us idle before the first slot, chain_code0 erred by 6.2% at tt. The reference charges the 5 pF
   sink gate at 2 uA and then settles through about 180 kOhm, and in 4 us slots rst closes the hold for only a
   tenth of the time, so vsink and vcp were still moving 20 us later. The controller keeps rst high while run
   is low but makes no idle of its own, so the benches that run it now hold run low for the first 12 us after
   power-up. The phase-driven benches start from an operating point with rst high.

Start-up idle left to the benches
   The fix above put the 12 us in the benches, which held run low, so an array that raised run with rst_n
   would have started its first slot on a bias still settling (the design review, DR19). The controller now
   idles 120 cycles after rst_n whatever run does and marks the first slot after any idle not valid, and the
   slot benches raise run with rst_n.

res_high_po below its stated resistance
   The signoff notes first gave res_high_po_0p35 as 1112 Ohm for each um plus 590 Ohm. A dc run of l=10 and
   l=100 at tt gives 995 Ohm for each um plus 963 Ohm, so the bias resistors sized by the first figure were up
   to 10% low and the reference's degeneration did not match the sink's. Every resistor is sized by the second
   figure, and the comment beside it says so.

Chain bench past its time-out
   On the extracted core the chain bench's twenty-three 32 us slots took about 28 minutes a corner on a
   loaded machine, against 8 minutes on the first schematic, and the ff_hot run hit the 30-minute bench
   time-out in CI, and the whole CI run took about an hour on 8 cores. The chain now runs thirteen slots,
   the lead, two gain slots, the pump slot and nine checks, five of them between 24.5 and 29.5 fC.

Loop bench voided at ss_cold
   At vpre + 0.85 V the stack saturates at 1.7 V and the loop has no crossover, so the measure failed and the
   whole run gave no value. The two fixtures at that level now give the open-loop gain only.

Loop bench operating point from the transient fallback
   In the sign-off's compatibility mode the loop bench's source stepping failed at ss_cold, and ngspice took
   the operating point from its transient fallback, which cost about 20 minutes of CPU and could leave a
   held node where the transient stopped. The fixtures' servo had a gain of 1000 around a preamp of 80 dB.
   With a gain of 100, centred on vdd - 1 V, source stepping converges at all four corners in about two
   minutes a corner, and out sits within about 1 mV of its level (loop bench on the extracted core, run by
   hand on commit 6115b37). On the final preamp the CI run of commit 2f7feb4 still fell back at ss_cold, in
   the second ac sweep only, and that sweep's operating point differed from the first's, so the phase margin
   read 98.3 deg where a consistent pair gives 91.1 deg. A reset before the second sweep makes it start as the
   first did, and both converge by source stepping (run by hand on that run's deck, and at every corner in
   the CI run of commit 430a2e0).

Planted fault taken as a crash
   With one C_r unit the threshold fell near 13 fC, under the bisection's lower bracket of 18 fC, so the
   threshold bench gave no value instead of a failing one. The bracket then ran from 4 to 48 fC, and it now
   widens to those ends whenever every trial falls on one side of it.

Redirection in ngspice
   ``let pumped = bit > 0.85`` wrote a file named 0.85 and kept the raw level. The benches compare with gt.

Floating held gates in the noise bench
   In acquisition the held bias gates have no dc path, and the operating point put them at 0.9 V. The noise
   bench and the loop bench tie them to their bias through inductors that are open at every frequency of
   interest.

First slot after power-up
   The first slot after power-up read 0.25 fC high, because the filter and CDS start from the operating point
   rather than from a previous slot. Every slot run begins with a lead slot that is printed and not judged.

Unknown band of the clock bridge
   With an adc_bridge band of 0.8 to 1.0 V the clock was sometimes sampled as unknown, and Icarus counted the
   two transitions as two rising edges. The bridge threshold is a single vdd/2.

Controller build
   within and until are SystemVerilog keywords, a comment starting with the word Verilator was read as a
   pragma, and Icarus 13 gave false hits for $isunknown on a concatenation holding a function call. Each was
   renamed, reworded or copied into a variable first.

Gain bench on the first slot after the idle
   The first slot after the controller's idle reads about 11 mV high at col at tt. The gain bench ran its two
   slots straight after the idle, so it gave 17.17 mV/fC where the chain's own slots give 17.79 mV/fC. The
   gain bench now starts with a lead slot, like every other slot run.

Threshold bench time
   On the extracted core one threshold bisection took about 2.7 minutes of CPU at tt, and the mismatch run
   holds thirty of them. The bench no longer simulates the ends of its bracket, which now spans the
   threshold's limits (23 to 29.35 fC, seven trials to 0.05 fC) and widens to 4 or 48 fC when every trial
   falls on one side. Its first slot starts 1 us after the operating point instead of 4 us, and each trial
   stops 300 ns after arm falls. The mismatch run gave the same 2.22% spread after the first two changes. A
   50 ns step limit gave the same bisection at tt as 10 ns, but it is not used, since the one mismatch sample
   above needed 10 ns. The near-miss bench shares the bisection.

CI run time
   A CI run of commit baa00d8 took 73 minutes beside other runs on the same machine. The slot benches now run
   the controller from a digital clock (see the design notes), the threshold and near-miss benches share a
   bisection of seven trials, the loop bench leaves gmin stepping for source stepping and runs no operating
   point of its own, the phased benches start 1 us after their operating point, and the two configurations
   run side by side. The CI run of commit a2333e2 took 34 minutes alone on 8 cores, 27 of them in the
   channel's benches and 6 in the reruns of its three planted faults, against the 30 minutes aimed at. A
   bracket that moves by its own width instead of jumping to 4 or 48 fC shortens the planted threshold
   fault's runs from sixteen trials to fourteen, but the CI run of commit add6f33 still took 37 minutes, 30
   of them in the channel's benches. A 50 ns step cap with a breakpoint every 10 ns over the arm window
   saved only 6% of a threshold bisection and was dropped. The aim stays open in signoff/pending.

Sign-off run over its budget after the headroom work
   The clean-clone CI run of commit 7b07746 took 41 to 51 minutes on 8 cores and 276 to 354 CPU-minutes,
   against 22 minutes and 140 CPU-minutes for today's content. A run of ``make check`` with the narrower
   threshold bracket, settle in one transient and the step caps took 138 CPU-minutes and 35 minutes, with other
   simulations sharing the machine and the model bench failing early on a bisection resolution it did not yet
   expect. Its run folders showed the loop benches of the three configurations at about a tenth of the run,
   most of it ngspice's subcircuit expansion of the fourteen fixtures, done twice since the second sweep
   starts with a reset. Split into the loop and ladder benches, the same work took 26 s at ss_cold against
   about 170 s. Two other cuts were tried and dropped. The threshold fault aimed at the 4 us slot's threshold
   took longer, since a bisection there took 77 s at tt against 35 s for the 32 us slot, whose trials have
   fewer edges a microsecond. ngspice's snapshot commands (snsave, then snload and resume in each trial) would
   have let the bisection's trials share the slot up to xfer, but the resumed run started again from time 0.

Model
-----

Model bench on a gain run without a lead slot
   The first model bench took its residue line from two slots straight after the idle, the same fault as the
   gain bench's, and disagreed with the transistors by 1.52% of 42 fC at tt. Its gain run now starts with a
   lead slot.

Open-loop gain from the loop deck
   The model bench first ran the loop bench's deck for the open-loop gains. Its fixtures each need gmin
   stepping, and the deck took 8 minutes at tt on the loaded machine. The model bench now reads the charge
   gain and the open-loop gain from in and out at 10 Hz in its own noise deck, where out is held at vpre, and
   then at 29 fC over vpre.

Model ENC without the preamplifier's pole
   The first model weighted its series noise by the filter's pole alone. Its ENC at tt was 1.7% under the
   transistors' .noise at 1 pF but 18% over at 4 pF, and 53% over in the 8 us slot, whose filter pole at
   53 ns is shorter than the closed loop's own 63 ns. The model now carries the closed-loop time constant
   for each pF of input capacitance, which the model bench reads from the charge gain's 3 dB point, and
   weights by both poles. The 4 pF point is then 8.7% over, the 1 pF point 3.6% under and the 8 us slot at
   2 pF 7% over.

Controller path in lower case
   In a clone under a folder whose name held capitals, ngspice lowered the case of the controller's path in
   the model bench's decks, found no file, and ran the channel without phases. The bench now copies the
   controller beside its decks and fails a run whose log reports an unopened file or a co-simulator with
   no ports.

Noise spectrum not found after ac runs
   With the eight filter sweeps run first, ``setplot noise1`` found no plot after the noise analysis. The noise
   analyses now run straight after the operating point, ahead of every ac sweep.

Transfer fitted through the second slot after the idle
   The first fit of the column's curvature read six disarmed 16 us slots after one lead slot, and its cubic
   missed the transistors by 0.043% of 42 fC at tt and 0.17% at ss_cold. Swapping the order of the slots
   moved the miss with them: whichever charge came second after the idle read 1.1 mV high at tt and 1.8 to
   2.0 mV high at ss_cold, while the third slot on agreed with its other runs to 0.06 mV. The transfer run
   now starts with two lead slots, and the cubic through -2, 2, 10, 20 and 31 fC missed by 0.007% at tt and
   0.011% at ss_cold (model bench on the extracted core, commit 1e918db).

Cubic transfer at ff_hot
   The same cubic missed by 0.035% of 42 fC at ff_hot, where the residue bends at the bottom of the swing.
   The column's transfer now has a fourth-power term fitted through six slots, 26 fC added, and misses by
   0.004% at tt and 0.014% at ff_hot (model bench on the extracted core, commit 9e8b914).
