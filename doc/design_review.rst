Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read only the specification and the
plan and worked concrete cases through it with the kit's parameters. A second review of the plan added the
cases R1 and R2. The table keeps each finding, its severity, the fix and the run that covers it. A run listed
in signoff/pending has not met its limit yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - A charge just under the threshold is carried over it by the 10 pA leakage late in the slot, so the pump
       lands while the filter settles for s2 and the reconstruction errs by up to 20% of full scale.
     - arm gates the comparator edge into the pump latch from xfer to u+2 cycles after it, so a later crossing
       stays in the residue.
     - Bench nearmiss, row near_threshold_slot, at every corner: bisection to 0.05 fC, then whole slots 0.05 fC
       under and over the threshold reconstructed within 1%. The controller bench checks the arm window for
       every code.
   * - DR2
     - serious
     - At ss_cold the input rests near 0.6 V, where a lone reset pfet cannot conduct, so the input is never
       reset.
     - rst, pre and fb are transmission gates of a minimum nfet and a minimum lvt pfet.
     - Bench reset, rows reset_settling and reset_loop_margin, at every corner.
   * - DR3
     - serious
     - Injection from a large reset switch moves the baseline, and a threshold set from vpre moves with it.
     - Minimum gates, and C_r is cleared to the preamp output, so injection does not move the threshold.
     - Row pump_threshold at every corner.
   * - DR4
     - serious
     - A switch junction on C_r leaks 0.36 pA at 85 C, so a reference set early in the slot drifts by 1.7 fC.
     - refclr and refchg take the five cycles before xfer, and vr is used only while arm is high.
     - Row pump_threshold at ss_hot and ff_hot.
   * - DR5
     - serious
     - With the slow corner's larger Cp the pump removes 24.9 fC, so residues reach 2 fC under the baseline.
     - The residue range is -2 to +29 fC and the chain holds its linearity there.
     - Bench chain with slots 0.5 fC apart across the threshold at every corner, and the loop bench's gain at
       vpre - 50 mV (row open_loop_gain_low).
   * - DR6
     - serious
     - At ss_hot and code 0 the preamp's output resistance adds to the filter, the signal is 4.9% short at s2
       and the reconstruction errs by 36% of full scale.
     - Every code settles within its window between arm and s2 at the slow corner, the output resistance
       counted.
     - Bench settle, row signal_settling, one pumped slot per code at every corner.
   * - DR7
     - minor
     - At 74 dB the charge gain error is about 1%, and its fall at the top of the residue costs 0.3 fC.
     - At least 85 dB from vpre - 50 mV to vpre + 0.85 V.
     - Loop bench, rows open_loop_gain_low and open_loop_gain_high, at every corner.
   * - DR8
     - minor
     - The input device's flicker noise is 50 to 70 e-, not 35 e-.
     - Noise budget updated and the input gate area chosen for flicker noise.
     - Noise bench at every corner.
   * - DR9
     - minor
     - The fb gate adds a pole with Cf inside the loop.
     - fb is sized so its pole stays far above the loop crossover at ss_cold.
     - Loop bench with the reset gates in place, row feedback_switch_pole, at every corner.
   * - R1
     - serious
     - The preamp's closed-loop output resistance (about 100 kOhm) drives the filter, so after a charge step
       the preamp output, which the comparator watches, jumps only to R/(R+Rout) and creeps with the filter.
       A threshold bench without the filter reports a threshold several fC low.
     - The threshold bench runs the whole channel with the filter, CDS and the real arm timing. At code 7 R is
       330 kOhm, over three times Rout, and I_th is set so the threshold is centred with the creep included.
     - Benches threshold (code 7, rows pump_threshold and threshold_spread) and threshold_code0 (row
       pump_threshold_code0), at every corner.
   * - R2
     - serious
     - In the 4 us slot refclr falls one cycle after fb closes, while the filter, loaded by C1 through s1, still
       pulls the preamp output, so the threshold reference and the clamp take an unsettled baseline.
     - The filter rests at vpre during reset and joins the preamp output when fb closes, so the preamp output
       carries no reset step into the filter. The filter has its own capacitor, so the clamp step decays within
       the clamp phase.
     - Bench settle, rows reference_baseline and clamp_baseline, every code at every corner.
