Design failures
===============

Each entry names what failed in simulation or at build time, its cause and the fix. Figures come from
schematic runs at the corner named.

Preamplifier and bias
---------------------

Bias noise through the sink mirror
   The first noise estimate at tt was 751 e-. The preamp sink mirrored the 2 uA reference 16 to 1, so the
   reference diode's noise and the 20 kOhm gate filter reached the output sixteen times over. The sink and
   the pmos cascode gate now sample their bias while rst is high and hold it through the slot, so bias noise
   freezes into an offset that the CDS removes. The estimate fell to 190 e-.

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

Open-loop gain short of 85 dB
   The telescopic stack has about 0.2 V for each device at the ends of the swing, where the kit's devices give
   gm/gds of 30 to 90. The loop bench printed 59 to 77 dB. This is open and listed in signoff/pending.

Reset-loop margin
   Enlarging the cascodes put their gate-capacitance poles near 100 MHz, and the unity-feedback loop through
   rst fell to 44 degrees at ss_hot. Doubling the rst gate width restored 61 degrees.

Comparator and threshold
------------------------

Minimum length of the lvt pfet
   pfet_01v8_lvt has no model below l=0.35, so every transmission gate pairs a 0.15 um nfet with a 0.35 um
   lvt pfet.

Slow comparator
   At 10 mV overdrive the first design took 52 to 77 ns, because the first-stage output rested at vdd and
   slewed 0.85 V on a small current. A clamp to the mirror node and a smaller second-stage gate gave 12 ns.

Threshold spread
   With a single unit-size diode behind I_th the threshold spread was 5.85% over 30 mismatch samples against
   2.67%. The diode behind I_th is now seven copies of the I_th device.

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
   In 4 us slots the chain errs by 2.2 to 2.6% of full scale, and the reference baseline drifts by up to
   20 mV at ff_hot. The clamp step carries about a fifth of the previous residue and decays with
   (R + Rout) C1, 0.2 us against a 0.7 us clamp phase, and the small R of the short codes lets the step reach
   the preamplifier output. This is open and listed in signoff/pending.

Filter too slow at codes 0 and 1
   The first string with a 44 kOhm base settled 504 ns at ss_hot for code 0 against a 400 ns window. The
   base was cut and the short codes drop the filter capacitor.

Simulation and benches
----------------------

Flip-flop missing its clock edge
   With a 20 ns output step the latch missed the comparator edge, because the edge crossed in one step. The
   truncation tolerance is tightened with trtol=1 for every run, which resolves the edge at a third of the
   cost of a 2 ns step.

Loop bench voided at ss_cold
   At vpre + 0.85 V the stack saturates at 1.7 V and the loop has no crossover, so the measure failed and the
   whole run gave no value. The two fixtures at that level now give the open-loop gain only.

Planted fault taken as a crash
   With one C_r unit the threshold fell near 13 fC, under the bisection's lower bracket of 18 fC, so the
   threshold bench gave no value instead of a failing one. The bracket now runs from 4 to 48 fC.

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
