Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who read only the specification and the
plan and worked concrete cases through it with the kit's parameters. A second review of the plan added the
cases R1 and R2, and a review of the first cut, which read its netlists and reran its noise bench, added DR10
to DR15. The table keeps each finding, its severity, the fix and the run that covers it. A run listed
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
     - Bench chain at every corner, whose thirteen slots include checks at 24.5, 25.5, 26.5, 27.5 and 29.5 fC
       about the threshold, and the loop bench's gain at vpre - 50 mV (row open_loop_gain_low).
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
   * - DR10
     - serious
     - The filter capacitor's series switch leaves a flat floor at the filter output past 1 GHz, so the ENC
       estimate depended on where the sweep stopped (117.7 e- to 1 GHz, 152.5 e- to 100 GHz at tt), and the
       clamp-and-follower term counted the preamp and bias a second time.
     - The noise is taken at the hold node with the hold switch counted once as kT/C2, the weighting is
       integrated in closed form between points, each term counts only its own sources, and a sweep is
       extended a decade at a time until its last decade holds under 1% of the term, or the bench fails.
     - Bench noise at every corner. Known-answer tests of the weighting, the convergence check and the
       device ranking.
   * - DR11
     - serious
     - The cascode gates came straight from the bias string, and with 0.17 V across the input device and the
       sink near triode their noise reached the output (about 77 e- of bias noise at ff_hot).
     - The pmos cascode gate and the booster load gate sample their bias while rst is high and hold it on
       capacitors of several times their gate, like the sink. The nmos cascode gate is driven by the booster.
       The input device has 0.25 V across it.
     - Bench noise at every corner, which prints the five largest devices.
   * - DR12
     - serious
     - vpre was a current times a res_high_po string and rose to 0.83 V at ss_hot, where the threshold put
       the output on the knee of the pmos cascode and the open-loop gain fell to 53 dB.
     - A booster holds the sink drain at its own Vgs, and vpre is a fixed step over a replica of that
       booster, so the stack's bottom follows the devices and vpre stays between 0.58 and 0.72 V.
     - Bench residue, row residue_linearity (pump disarmed, -2 to 31 fC, every corner), and the loop bench's
       gain with the output at 29 fC for the corner's Cf (row open_loop_gain_29fc).
   * - DR13
     - serious
     - The sink was as noisy as the input device (62 against 80 e- at tt), and its degeneration resistor was
       3.9 kOhm once the kit's contact term is counted, so the preamp drew 28.4 uA and not 32 uA.
     - Every res_high_po is sized with its 963 Ohm contact term, from dc runs of the kit's resistor at tt. The
       preamp draws 40 uA with 0.2 V of degeneration, and the input gate grew from 0.22 to 0.41 pF.
     - Benches power and noise at every corner.
   * - DR14
     - serious
     - The short codes had no filter capacitor, and in 4 us slots the clamp step carried a fifth of the
       previous residue (chain_code0 2.61%, settle 0.48%, reference drift 20.4 mV at ff_hot).
     - Each code takes the longest time constant its window allows from three switched resistors and three
       switched capacitors. C2 returns its charge through C1 while rst is high and x clamps to vss, so the
       clamp carries no history. C1 grew to 2.9 pF, and C2 stays at 0.25 pF because code 0 cannot settle a
       larger one.
     - Benches settle, chain_code0 and threshold_code0, and the 8 us noise figure, at every corner.
   * - DR15
     - moderate
     - The controller runs in d_cosim and draws no current, so the power row left it out without saying so.
     - The power row, the README and the design notes state that the figure counts the channel's blocks,
       latch and switch drivers, and that the shared phase generator is reported apart.
     - Bench power at tt.

Review of the first release
---------------------------

The first release, commit 5ab263b, was reviewed by reading its netlists, benches, records and documents, by a
CI run on a clean clone, and by runs of the chain at the crossing of 1.7 V with low MIM and resistors. The
updated plan, which adds headroom at the low supply, the short slots, a counter mode and budgets, was then
reviewed by one reviewer who read only the specification and the plan. The rows below keep what both found.
Where the fix belongs to later work, the test column says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR16
     - serious
     - At 1.7 V with the MIM at its low corner the residue needs more linear swing, from vpre - 50 mV to its
       31 fC level, than the cascode stack leaves. The open-loop gain at 29 fC falls well under 85 dB and the
       residue leaves its line by more than 0.25% of 42 fC, and no CI row runs at that crossing.
     - The preamp's headroom and open-loop gain, reworked to reach the 31 fC level at that crossing.
     - A configuration at 1.7 V with low MIM and resistors, signoff/crossing.toml, whose loop and residue
       benches judge residue_linearity and the open-loop gain at 29 fC and at the 31 fC level. The loop bench
       at the locked corners. In the CI run of commit 2f7feb4 the residue there holds its line within 0.087%
       of 42 fC, and the open-loop gain rows stay pending at 63.0 dB and 50.5 dB.
   * - DR17
     - serious
     - At code 0 fb closes one cycle before refclr, while the preamp output still falls from its reset level
       and drags C1 through the filter. The reference and the clamp take a moving baseline, both drift past
       10 mV at ff_hot, and the 4 us slot misses 1% of 42 fC.
     - C1 and C2 of the CDS switched by slot code, so that code 0 loads the preamp with a small C1. C_r rests
       on vpre while rst is high, and at code 0 rst, pre and fb come two cycles early.
     - Benches settle and chain_code0 at every corner. In the CI run of commit 2f7feb4 the worst drifts are
       5.1 mV and 3.7 mV and the 4 us slot reconstructs within 0.19% of 42 fC.
   * - DR18
     - serious
     - At code 0 and ss_hot the threshold sits near the top of its window, and three sigma of the mismatch
       spread carries it past 29 fC.
     - Larger matched devices for the threshold current.
     - Benches threshold and threshold_code0, with rows that hold every corner within 24.6 to 27.4 fC, and the
       mismatch run with its spread held to 1.8% at tt and ss_hot. The CI run of commit 2f7feb4 gives 24.8 to
       26.9 fC and 1.50% at tt, and ``make mc`` on commit ffdb18f gave 1.47% at ss_hot.
   * - DR19
     - serious
     - The controller starts its slots on the first clock edge with run high, so the 12 us that the held gates
       need to settle comes only from the benches. A 1 us idle left chain_code0 far outside its limit at tt
       (Design failures, Bias not settled after power-up), and the first slot after the idle reads high.
     - The controller idles with rst high for 120 cycles, 12 us, after rst_n whatever run does, and marks the
       first slot after any idle not valid. The slot benches raise run with rst_n.
     - The controller bench with run high from power-up checks every output through the idle and valid and
       msb low through the first slot (98,018 checks, none failed, commit c187207). The typ bench raises run
       with rst_n, and its row start_up_first_slot judges the first valid slot, whose 5 fC reads within 0.002%
       of 42 fC at tt on the extracted core (commit c187207).
   * - DR20
     - serious
     - The model's only nonlinearity is the finite gain, so its linearity record prints an INL of 0.025% of
       42 fC at tt while the transistors' residue leaves its line by up to 0.24% (residue bench, CI run of
       a2333e2, extracted core). The datasheet prints the model's figure.
     - The model's column level is a quartic in the preamp output, fitted at each corner to six slots from -2
       to 31 fC with the pump disarmed, and the linearity record compares its INL with the residue bench at tt.
     - The model bench, with row model_transfer_fit (the fit within 0.05% of 42 fC at every corner), and
       ``make linearity``. At tt the model puts the residue 0.066% of 42 fC from its line where the residue
       bench gives 0.077% (records of commit dfc7250).
   * - DR21
     - serious
     - The CI run of 5ab263b used about 240 CPU-minutes, which on a 2-core machine reaches CI's limit of
       120 minutes before the plan adds any bench.
     - A budget of 180 CPU-minutes in all, from the cuts that the plan names and an allowance for each new
       bench, with .ci/run to print the cores it had and the CPU-minutes it used.
     - .ci/run's own report of its cores, wall time and CPU-minutes, under DR29.
   * - DR22
     - serious
     - In the plan's counter mode a pump could follow a trip sample taken before the previous pump had acted.
       Worked by hand at tt, 48 fC then gets a third pump and a residue of about -15 fC, clipped at the output.
     - In the plan, pumps at least three cycles apart, trip ignored until a sample taken a cycle after a
       pump, arm open to cycle 12u+21, and counter mode only at codes 5 to 7.
     - Not built yet. A counter bench with charges just over multiples of the pump height at every corner,
       and the column logic's own bench.
   * - DR23
     - moderate
     - The plan's controller shortened arm at the short codes but the columns still saw counter mode, so a late
       trip sample could fire a bank pump inside the single-pump window.
     - The plan has the controller drive the columns' mode as mode with a code of 5 to 7, latched at the slot
       start.
     - Not built yet. The controller bench with mode high at every code and no bank pump outside codes 5 to 7.
   * - DR24
     - moderate
     - A free-running column logic would draw about 2 uA at 10 MHz, most of the 5 uA left under 64 uA, and a
       second preamp stage needs about 6 uA to slew C1 at code 0 (estimates by hand).
     - The plan gates the column logic's clock to counter mode while arm is open, and gives each added current
       its own line in the budget.
     - Not built yet. The power bench in counter mode.
   * - DR25
     - moderate
     - A booster shifted to hold the sink drain lower leaves the sink in triode, and its output resistance
       collapses.
     - The preamp's headroom and open-loop gain, with the sink kept in saturation and counted in the headroom
       stack.
     - The configuration at 1.7 V with low MIM and resistors, signoff/crossing.toml, with its loop and residue
       benches, and the loop bench at the locked corners. The lengthened booster holds the sink drain at 0.43 V
       at tt, 32 mV lower than before, which leaves the sink 0.23 V over its degeneration (headroom bench on
       commit a5888c3), and the gain at vpre - 50 mV falls to 70.6 dB at ff_hot (CI run of commit 2f7feb4).
   * - DR26
     - moderate
     - Documents stated more than was run. The 12 us idle was given as the controller's own, every locked row
       as held at the crossed corners, the pump as a fixed 21 fC, the chain's slots as 0.5 fC apart, the
       res_high_po contact term as 590 Ohm, and every datasheet status as on the schematic.
     - Each statement corrected to what was run or measured, and the datasheet generator words each status by
       what its row simulated.
     - Reading, and a known-answer test of the datasheet's status wording.
   * - DR27
     - moderate
     - The loop bench's operating point converged only through ngspice's transient fallback, so a held node
       may sit wherever the transient left it.
     - A servo gain of 100 in the loop bench's fixtures, and a reset before its second ac sweep, so that both
       sweeps find the same operating point by source stepping.
     - The loop bench's log, showing no transient fallback. In the CI run of commit 2f7feb4 the second sweep
       at ss_cold still fell back and read a phase margin of 98.3 deg against 91.1 deg from a consistent pair.
       With the reset, the CI run of commit 430a2e0 shows no fallback at any corner.
   * - DR28
     - minor
     - The drawn preamp of commit 5ab263b is about 134 um wide, mostly the cascode hold capacitor and the
       sink's rows, so the channel as drawn fits no column pitch under about 140 um.
     - None yet. The column pitch is part of drawing the rest of the channel.
     - Not built yet.

The headroom work, commit 7b07746, was reviewed by reading its changes, by a CI run on a clean clone and by
runs that the project had not made: charge shapes, lag from slot to slot and runs of bright slots at code 0,
at the locked corners and at the crossing of 1.7 V with low MIM. The plan of the column converter was then
reviewed by one reviewer who read only the specification and the plan. The rows below keep what was found on
the design, and the converter's own findings stay with its plan until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR29
     - serious
     - The CI run of 7b07746 took 50.7 minutes on 8 cores and 354 CPU-minutes on the review's machine, so a
       2-core machine would pass CI's two hours, and the counter mode and converter add about 40 CPU-minutes.
     - A threshold bracket of 3.2 fC about 26 fC to 0.1 fC, settle's slots in one transient, step caps on the
       slot runs, the loop bench split in two, the long project rows first, and four project benches in CI at
       their bounding corners with ``make corners`` for every corner.
     - .ci/run's report and the per-bench table in the design notes (Sign-off run time). The clean-clone CI
       runs of commits a26753d and 864258d took 15.8 and 18.5 minutes on 8 cores and 105.9 and 124.4
       CPU-minutes, with the same figures in every row.
   * - DR30
     - moderate
     - The model's typical parameters and records predated the headroom work, so the datasheet printed 112.6 e-
       from the model where the noise bench gave 103.9 e- at tt.
     - The typical parameters come from the model bench at tt on this design, and each record names that run.
     - ``make enc``, ``make photons`` and ``make linearity``, made on commits 94b4564 and 8dd6bdb from the
       model bench's parameters at tt on commit 7eac046. The model gives 104.8 e- at 2 pF and 32 us against
       the noise bench's 103.9 e-.
   * - DR31
     - moderate
     - The six open-loop gain rows stood in signoff/pending after three recorded attempts without out_of_reach,
       so no release could be cut, while the residue rows judge the linearity that the gain was asked for.
     - out_of_reach on those rows of signoff/chiq.toml and signoff/crossing.toml, each with its three
       attempts. They stay printed as unmet and in signoff/pending.
     - Reading, and ``signoff run --release`` once the rest of the specification is built.
   * - DR32
     - minor
     - A design failure note still called the long codes' reference drift pending after the parked C_r had
       closed it, and the threshold spread at ss_hot predated the preamp and CDS changes.
     - The note corrected, and ``make mc`` rerun on the final design.
     - Reading, and ``make mc``, which on commit 8dd6bdb gives a threshold spread of 1.47% at tt and 1.48% at
       ss_hot and a pump height spread of 0.16% at tt.
   * - DR33
     - moderate
     - At code 0 an empty slot after a pumped 42 fC slot read 0.05 fC above one after an empty slot at ff_hot.
       The cause lay in vpre rather than in the reset, since vpre recovered from the last slot's levels through
       its 135 kOhm string with a time constant near 230 ns and pre falls 300 ns into the 4 us slot.
     - The vpre string runs at twice the current through half the resistance, which costs about 1.1 uA of
       supply. rst one cycle longer drifted 23 mV under the reference and was dropped (Design failures).
     - Bench lag, row lag_code0 (within 0.1% of 42 fC either way, every corner), and the reset bench judged
       from idle and after a pumped 42 fC slot. Before the fix the lag was 0.114% at ff_hot and after it
       0.069% (hand runs on the extracted core, commits e454d22 and 64b7e0a). In the CI run of commit a26753d
       the lag is 0.008% to 0.068% of 42 fC and the reset row 0.10 mV at ff_hot.
   * - DR34
     - serious
     - After a change from code 0 to 1 the first slot read 3.04% of 42 fC off at tt, flagged valid.
     - C1's extra part rests on vss while pre is high at code 0.
     - Bench code_change, row reconstructed_charge_code_change, every corner.
