Design of the channel
=====================

The channel integrates one pixel's charge per slot on the preamplifier's feedback capacitor, removes about
21 fC with one asynchronous pump when the preamplifier output crosses a charge-referred threshold, and hands
the residue through a low-pass filter and a clamp CDS to a column follower. Every block is a hand-written
SPICE subcircuit in cells/, sized for the reason written beside each device. chiq_channel joins the seven
blocks with the pump latch, the arm gate and the kit buffers, inverters and or3 gate that drive the switches.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Cell
     - Contents
     - Current at tt
   * - chiq_preamp
     - pfet_01v8 input w=160 l=0.6 with its source at vdd, a pmos cascode whose gate is held, an nmos
       cascode regulated by a long booster that holds the sink drain at the booster's Vgs, a sink of 40 long
       reference units over 4.9 kOhm of degeneration, and Cf, one 45 fF cap_mim_m3_1 unit. The sink gate, the
       pmos cascode gate and the booster load gate sample their bias while rst is high and hold it through the
       slot.
     - 41 uA
   * - chiq_reset
     - rst (input to output), pre (Cf plate to vpre) and fb (Cf plate to output), each a 0.15 um nfet with a
       0.35 um lvt pfet.
     - 0
   * - chiq_comparator
     - C_r of two Cf units parked on vpre while rst is high, the threshold current I_th from one of eight
       matched copies, refclr and refchg gates, a two-stage comparator with hysteresis and a swing clamp.
     - 3 to 4.5 uA
   * - chiq_pump
     - Cp of 17.5 fF with its metal3 plate switched between agnd and vpump.
     - 0
   * - chiq_lpf
     - Three res_high_po resistors (90, 110 and 130 kOhm) and three capacitors (0.2, 0.4 and 0.5 pF) chosen by
       tau[2:0], so every code takes the longest time constant its settling window allows. Each capacitor's
       metal3 plate is switched to vss. The input rests on vpre while fb is open.
     - 0
   * - chiq_cds
     - C1 of a 1.2 pF part that is always in and a 1.74 pF part that long_slot adds at codes 1 to 7, clamped
       to vss by s1. C2 of a 0.16 pF part and a 0.3 pF part switched the same way, taken by s2 and returned
       through C1 while rst is high. C1/C2, and so the CDS gain near 0.86, is the same at every code. An lvt
       pfet follower in its own well on an 8 uA source whose gate is held through the slot.
     - 8 uA
   * - chiq_bias
     - The degenerated 2 uA reference of two sink units, mirror gates, a dedicated diode of seven I_th copies
       for the threshold current, the pmos cascode replica, and vpre a fixed step over a replica of the
       booster, on a string of 2.16 uA.
     - 8 uA with iref

Ports of chiq_channel
---------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V and ground
   * - agnd, vpump
     - input
     - pump references, 0 V and 1.2 V
   * - iref
     - input
     - 2 uA from a source on vdd
   * - in
     - input
     - sensor node
   * - col
     - output
     - follower output to the 2 pF column
   * - rst, pre, fb, clr, arm, refclr, refchg, s1, s2
     - input
     - slot phases, 1.8 V logic
   * - tau0, tau1, tau2
     - input
     - filter code, equal to the slot code
   * - pump_bit
     - output
     - pump latch output

Operation in a slot
-------------------

The controller drives the phases of the table below, with u = code + 1 cycles of 100 ns. Each phase is high
from the first cycle given to the cycle before the second.

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 46

   * - Signal
     - High from
     - High until
     - Purpose
   * - rst
     - 0
     - 4u, or 2 at code 0
     - input to output
   * - pre
     - 1
     - 4u + 1, or 3 at code 0
     - Cf plate to vpre
   * - fb
     - 4u + 2, or 4 at code 0
     - 40u
     - Cf plate to output
   * - clr
     - 0
     - 5u + 2
     - pump latch clear
   * - s1
     - 5u
     - 12u
     - CDS clamp, baseline at its fall
   * - refclr
     - 12u - 5
     - 12u - 4
     - C_r to the preamp output
   * - refchg
     - 12u - 4
     - 12u
     - C_r charged by I_th
   * - xfer
     - 12u + 1
     - 12u + 3
     - sensor transfer, starts the bench current pulse
   * - arm
     - 12u + 1
     - 13u + 3
     - comparator edges reach the pump latch
   * - s2
     - 5u
     - 20u
     - CDS hold, signal at its fall
   * - msb, valid
     - 20u
     - 40u
     - readout window, low through the first slot after an idle

During rst the preamplifier sits in unity feedback. Its sink gate, pmos cascode gate and booster load gate,
and the column source gate, sample their bias and then hold it through the slot, so the bias network's noise
freezes into an offset that the CDS removes. pre holds the plate of Cf on vpre, C_r and the filter input rest
on vpre, and C2 returns its charge through C1, so x carries nothing from the previous slot. When fb closes the
output settles at vpre plus a few mV of injected charge. The clamp s1 holds C1's far plate on vss, refclr
then copies the preamplifier baseline onto C_r, and refchg charges C_r with I_th for four cycles, so the
reference stands a charge of I_th T_ref Cf / C_r above the baseline.

xfer starts the sensor current at cycle 12u+1. arm passes the comparator's edge to the pump latch until cycle
13u+3. A pump moves Cp's plate to vpump, which cancels 21 fC at the input with the nominal Cp and no wiring.
The extracted pump cell moves 19.1 to 26.6 fC over tt, ss_cold and ff_hot in the drawn core's sign-off run,
part of the CI run of commit a2333e2, and the benches measure the height at each corner for the
reconstruction. The filter then settles within the window up to the fall of s2 at half the slot, where C2
takes the residue. The controller latches the synchronised pump bit as msb at the same edge, and the column
carries the residue until the slot ends.

At code 0 rst, pre and fb come two cycles early. The preamp output falls from its reset level to vpre when fb
closes, and it settles with the loop's own time constant, near 80 ns at ff_hot, so with fb at cycle 6 the
reference took a baseline still 35 mV off its final level when refclr fell at cycle 8 (settle bench on the
extracted core, run by hand on commit a5888c3). With fb at cycle 4 the worst drift over every code and corner
is 5.1 mV, at code 0 and ff_hot, and rst closes for 200 ns, which brings the input within 0.10 mV of its
operating point at every corner (settle and reset benches in the CI run of commit 2f7feb4).

The plate of Cf takes vpre's level as the baseline when pre falls, 300 ns into the 4 us slot. When fb opens,
the parked filter and C_r, and a cycle later the plate, bring the last slot's levels onto vpre, so vpre must
return within that time whatever the last slot held, or an empty slot after a bright one reads a different
charge from one after an empty slot. The vpre string therefore carries 2.16 uA through 67.6 kOhm (Design
failures, Lag after bright slots at code 0). The lag bench runs the whole channel under its controller
through six 4 us slots and compares an empty slot after a pumped 42 fC slot with one after an empty slot, in
% of 42 fC with the gain line of its own slots. It gives 0.010%, 0.008%, 0.028% and 0.069% at tt, ss_cold,
ss_hot and ff_hot against 0.1% either way, where the string at 1.08 uA gave up to 0.114% at ff_hot (lag
bench on the extracted core, commits 64b7e0a and e454d22).

The reset bench releases rst both from an idle start with the output at the top of the swing and after a
pumped 42 fC slot at code 0, and prints the worse of the two with its sign. After the pumped slot the input
stood 0.016 mV from its operating point at ff_hot and -0.044 mV at ss_cold, against 0.103 mV and -0.029 mV
from idle (reset bench on the extracted core, commit 64b7e0a), so the reset row holds from both states.

The stronger string leaves the 4 us rows met at every locked corner, as the table shows for commit 64b7e0a
(lag, settle, chain_code0 and threshold_code0 benches on the extracted core). The settle figures are the
worst over the slot codes. With the old string at commit e454d22 the reference drift at ff_hot was 5.1 mV
and the 4 us reconstruction at ss_hot 0.183%, so the string costs 2.2 mV of the drift's margin at ff_hot
and moves the 26.5 fC slot just above the threshold at ss_hot by 0.05 fC. The 32 us threshold is 24.79 fC
at ff_hot and 26.92 fC at ss_hot, the ENC 103.9 e- at tt and 129.9 e- at ff_hot, the residue's distance
from its line 0.247% of 42 fC at ff_hot against 0.245% with the old string, the 32 us reconstruction 0.143%
at ff_hot, and the supply current at tt 60.1 uA (threshold, noise, residue, chain and power benches, commit
64b7e0a). The 32 us rows were not rerun at the other corners.

=====================================  ========  ========  ========  ========
Figure                                 tt        ss_cold   ss_hot    ff_hot
=====================================  ========  ========  ========  ========
lag after a full-scale slot            0.010%    0.008%    0.028%    0.069%
reference drift, worst code            1.27 mV   2.17 mV   0.63 mV   7.28 mV
clamp drift, worst code                2.33 mV   3.59 mV   1.63 mV   3.98 mV
signal unsettled at s2, worst code     0.009%    0.020%    0.120%    0.064%
4 us reconstruction                    0.051%    0.036%    0.298%    0.158%
4 us threshold                         25.13 fC  25.58 fC  26.42 fC  25.18 fC
=====================================  ========  ========  ========  ========

The CDS capacitors follow the slot code, as the filter's do. A kit or3 gate on the buffered tau lines drives
long_slot, which adds the larger parts of C1 and C2 at codes 1 to 7. At code 0 the preamplifier output drives
1.2 pF of C1 when fb closes instead of 2.94 pF, so the filter output moves less after s1 falls. At the other
codes C2 is 0.46 pF against the 0.25 pF that a single hold capacitor could have at code 0. Its kT/C at tt fell
from 43.5 to 34.0 e- and the ENC from 110.3 to 103.5 e- (noise bench on the extracted core, the CI run of
commit 5ab263b against commit 2e9ff31). Over the locked corners the ENC is 90.2 to 124.6 e- against 96.5 to
131.9 e-, and in the 8 us slot 149.2 to 193.0 e-, under the stretch row's 200 e-. Code 1's settling at s2
keeps C2 from growing further, because C1 in series with C2 loads its 90 kOhm filter. The fixed part of C2 is
sized with the switches and wiring on x and y, so that C1/C2 is the same at code 0 and at the other codes, and
it keeps a capacitor on y without a switch in series.

C2's part rests at code 0 with both plates on y. It then holds no charge, and no plate is left floating where
a change of code with a residue held could take a switch junction outside the supplies. C1's part at code 0
holds about vpre instead, as it does after the clamp of a long slot. Its capm plate is grounded while pre is
high, when the filter output rests at vpre, and floats with the filter output for the rest of the slot, so
the part loads the filter with its plate's parasitics alone. A change from code 0 to a longer code then joins
the plate to x with a few mV between them, and the clamp draws no more charge through the filter resistors
than in any other slot. The first slot at a new code is valid. The code_change bench reads a pumped and an
empty slot after changes from 0 to 1, 1 to 0 and 0 to 7, each against the new code's own line and pump
height (row reconstructed_charge_code_change, every corner). They read within 0.048%, 0.141%, 0.136% and
0.073% of 42 fC at tt, ss_cold, ss_hot and ff_hot (CI run of commit d2d81bf on the extracted core).

After rst_n the controller holds the channel in reset, with rst high, for 120 cycles whatever run does (see
Controller). The reference charges the 5 pF sink gate at its own 2 uA and then settles with a time constant
near 1 us at ss_cold, and the held gates settle with it during that idle. The first slot after the idle reads
about 10 mV high at col at tt (0.60 fC), because the filter and the CDS start from the idle state rather than
from a previous slot, so the controller marks it not valid. The slot after it reads a 5 fC charge within
0.001 fC (typ bench on the extracted core at tt, commit c187207). Every slot run of the benches raises run
with rst_n and begins with that first slot as a lead slot, which is printed with its valid flag and not
judged.

Bias levels
-----------

The booster holds the sink drain at its own Vgs, 0.43 V at tt, which leaves the sink 0.23 V over its
0.2 V of degeneration. The nmos cascode keeps its gain down to about 0.1 V across it, and the booster's length
gives the regulation loop enough gain that the sink's held gate, which follows its drain through Cgd, costs
little. A wider nmos cascode would keep more gain at the bottom, but its gate slows the booster after the fb
step (Design failures, Wide nmos cascode slows the booster). vpre stands about 0.17 V over a replica
of the booster, so the bottom of the stack follows the devices. The pmos cascode replica stands 0.27 V under
vdd, which is the drain voltage of the input device, since the input device leaves saturation with less.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - Level with out at vpre
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ss_cold_passives_low
   * - vpre
     - 0.606 V
     - 0.669 V
     - 0.612 V
     - 0.536 V
     - 0.630 V
   * - sink drain
     - 0.433 V
     - 0.485 V
     - 0.418 V
     - 0.376 V
     - 0.485 V
   * - input
     - 0.791 V
     - 0.590 V
     - 0.783 V
     - 1.014 V
     - 0.590 V
   * - input device drain
     - 1.561 V
     - 1.492 V
     - 1.446 V
     - 1.678 V
     - 1.520 V

The levels come from the headroom bench (benches/headroom.sp in benches/crossed.toml) on the extracted
preamp, run by hand on commit a5888c3. The residue needs 0.56 to 0.6 V over vpre at the slow corners, whose
MIM is high, and 0.81 V at ff_hot and at the crossings with low MIM. The same bench gives the open-loop gain
against the output level, which stays above 70.6 dB from vpre - 50 mV to vpre + 0.45 V at every locked
corner, the least at vpre - 50 mV and ff_hot, but falls at the top of the range at 1.7 V, to 77.6 dB at
0.6 V and ss_cold and to 51.2 dB at 0.8 V and ss_cold_passives_low. Only ff_hot, at 1.9 V, keeps 76.0 dB at
vpre + 0.85 V.

Threshold
---------

Cf, C_r and Cp are MIM capacitors, so the threshold follows the MIM corner. The preamplifier's closed-loop
output resistance, 63 to 108 kOhm, drives the filter, so the preamplifier output reaches most of a charge step
at once and the rest with the filter's time constant. The threshold bench therefore runs the whole channel,
and I_th is set with that creep included. The filter resistance of the long codes stays at 330 kOhm, at least
three times that output resistance, so that the creep left when arm falls stays small at every corner. The
drawn comparator carries 18 fF on vr against 2 fF estimated, and the drawn Cf gains 2.7 fF of fringe, so I_th
is 8% over a unit mirror to centre the threshold on the extracted core.

Most of the threshold's mismatch comes from the ratio between xm_ith and the seven copies of it that form the
bias diode, because the lvt pfet has about four times the nfet's threshold mismatch for the same area. The
eight copies, and the string source that reuses them for vpre, are w=3.46 l=18.6. Three sigma of the spread
about every corner's threshold must stay inside 23 to 29 fC, which needs one sigma of at most 1.8% of the mean
and every corner within 24.6 to 27.4 fC. The table gives the threshold benches of the CI run of commit
a26753d on the extracted core, to the bisection's 0.1 fC, and the spread over 30 fixed-seed mismatch samples
from ``make mc`` on commit 8dd6bdb.

=====================================  ========  ========  ========  ========
Figure                                 tt        ss_cold   ss_hot    ff_hot
=====================================  ========  ========  ========  ========
threshold, 32 us slot                  25.8 fC   26.4 fC   27.0 fC   24.8 fC
threshold, 4 us slot                   25.1 fC   25.6 fC   26.5 fC   25.2 fC
spread, one sigma over the mean        1.47%               1.48%
=====================================  ========  ========  ========  ========

The drain of the larger xm_ith rides with vr while C_r charges and takes a little of I_th's charge. I_th stayed
at 161 nA on the schematic, and the threshold at tt on the extracted core fell from 26.23 fC at commit 5ab263b
to 25.78 fC.

Crossed corners
---------------

The locked corners pair slow devices with high passives and the low supply, and fast devices with low passives
and the high supply. benches/crossed.toml adds eight crossings of the specification's ranges (slow and cold at
1.9 V, fast and hot at 1.7 V, fast and cold at 1.9 V, passives against transistors at both temperatures, and
the skewed sf and fs corners at 1.7 V), which are run by hand with ``signoff sim benches/crossed.toml BENCH
--corner NAME`` and gate nothing in CI.

Hand runs on the extracted core of the first release took the loop, reset, comparator, pump, threshold, gain,
power and noise benches through all eight crossings, and the residue bench through ss_cold_passives_low alone.
The locked rows that those benches judge at each corner (ENC, pump threshold, residue gain and phase margin)
held at every crossing, with ENC at most 134.4 e- (at sf_hot_low), the threshold between 25.2 and 26.8 fC, the
residue gain between 14.6 and 20.4 mV/fC, and the phase margin at least 90.4 deg. Those runs predate this
design's preamp, CDS and threshold devices and were not repeated, except as below.

The low supply with low MIM capacitance is the one crossing where the release failed a row, since 31 fC needs
0.81 V over vpre at 1.7 V, and signoff/crossing.toml now runs the residue and ladder benches there in CI, cold,
where the headroom bench found the least gain at the top. In the CI run of commit 2f7feb4 the residue holds its
line within 0.087% of 42 fC against 0.25% (0.31% on the release), and the open-loop gain is 63.0 dB at 29 fC
and 50.5 dB at 31 fC, which stay in signoff/pending. The chain bench at ss_cold_passives_low, run by hand on
the extracted core of commit 2f7feb4, reconstructs to 0.035% of 42 fC.

The 4 us slot was also run by hand with charge that reaches it in 10 ns, or in two halves 150 ns apart inside
the arm window, at 10, 27.5, 35 and 42 fC (benches/shapes_code0.sp in benches/crossed.toml, extracted core of
commit 2f7feb4). Reconstructed with the gain and pump height of the bench's 100 ns pulses, the worst slot errs
by 0.25% of 42 fC at ff_hot (27.5 fC in 10 ns, 0.11 fC low) and by 0.057% at ss_cold, within the 1% that
the 4 us slot holds with the bench's own pulse. At ff_hot the 27.5 fC that arrives in two halves crosses the
threshold after arm has fallen, so it is not pumped and the residue carries it within 0.03 fC.

Simulation settings
-------------------

Every run uses trtol=1 and chgtol=1e-16 with a 20 ns output step. With ngspice's defaults the comparator's
edge crossed in one time step and the pump latch missed it, because the flip-flop's internal charges lie below
the default charge tolerance. The threshold and near-miss benches, whose figure is the latch's decision,
also cap the step at 10 ns. The benches that run the controller cap it at 50 ns, since the clock's edges every
50 ns set their time points anyway, and the settle bench, which runs on phase sources, caps it at 100 ns and
fails its row when the pumped slot did not pump. At tt the gain bench gave the same column levels to 2 uV with
either cap, and the settle bench the same drifts to 0.02 mV and the same unsettled signal to 0.002% of a step
(hand runs on the extracted core of commit 7b07746, the settle bench already in its one-transient form).

The controller's clock is a digital oscillator in the benches that run it through d_cosim. An analog clock
source put about twenty time points on each edge, which was most of a slot's run time on the extracted core.
A triangle source with a corner on each clock edge keeps an analog time point there, because Icarus cannot
step back when ngspice rejects a time point after the clock has moved. The chain bench at tt gave the same
figures both ways (0.067% against 0.066%, gain 17.791 mV/fC, pump 22.63 fC) in a quarter of the time.

Sign-off run time
-----------------

A CI run signs off the three configurations in signoff/ side by side, with their planted faults, and must end
within 30 minutes on 8 cores and 180 CPU-minutes in all, because a later machine may have 2 cores and CI stops
at two hours. Today's content has 140 CPU-minutes of that and the counter mode and column converter 20 each.
.ci/run prints the cores it had, its wall time and the user and system time of ``make check``.
``python3 -m chiq.runtime chiq core crossing`` then sums each bench's run minutes from its run folders, from
the command file that signoff writes as a run starts to the last file the run writes. Runs that wait for a core
still count their minutes, so the sum exceeds the CPU time while more runs stand than cores, and the table
below scales it to the measured CPU-minutes.

The time goes where the whole channel is simulated many times, and these measures keep it in the budget.

* The threshold bisection starts from a bracket of 3.2 fC about the nominal 26 fC, which holds every corner's
  threshold and three sigma of the mismatch spread, and stops at 0.1 fC, which adds under 0.03 fC rms to a
  spread of about 0.4 fC. A threshold takes five trials instead of seven. The near-miss bench starts from the
  same bracket and stops at 0.05 fC, since its slots lie 0.05 fC either side of the threshold.
* The settle bench runs each code's lead, empty and pumped slots in one transient instead of two, and the step
  caps of the previous section trim the slot runs.
* ngspice's subcircuit expansion grows faster than the netlist, and the loop bench's fourteen fixtures took
  about 100 s of it at every run, twice over since its second sweep starts with a reset. The loop bench now
  holds the five fixtures and the fb gates that the phase margin needs, and the ladder bench the nine at the
  top of the swing, whose open-loop gain it reads at 1 Hz from one operating point. At ss_cold the two took
  11 s and 15 s of CPU against about 170 s for the single bench, and the crossing's configuration runs the
  ladder alone.
* signoff starts the runs in the order of the rows, the locked rows first, so the project's longest rows
  (residue, settle, code_change, chain_code0 and nearmiss) lead the project's own.
* Those four benches run in CI at ss_hot and ff_hot only, which bound each of their rows. ``make corners`` runs
  them at every corner, writes doc/records/corners.md, and refuses a row whose highest figure falls at a
  corner that CI does not run. The residue leaves its line most at ff_hot, at the bottom of the swing, and
  next at ss_hot, at the top. The baseline drifts are largest at ff_hot and the settling of the signal at
  ss_hot, where the filter is slowest, and the slot runs at code 0 and near the threshold err most at the hot
  corners, where the leakage is largest.
* Each planted fault reruns its row at every corner, so each is aimed at a short bench. The threshold fault's
  row stays on the 32 us threshold bench, since a bisection in the 4 us slot took twice as long at tt (77 s
  against 35 s).

The clean-clone CI run of commit d2d81bf took 28 minutes 17 seconds on 8 cores and 197.7 CPU-minutes in
``make check``, and that of commit c91242e, with the same figures in every row, 30 minutes 24 seconds and
213.4 CPU-minutes on the same machine. The same run of commit ac57a39, which lacks the code_change bench, took
23 minutes 53 seconds and 164.0 CPU-minutes on the same machine. The clean-clone runs of commits a26753d and
864258d, whose circuits and benches equal those of ac57a39, took 105.9 and 124.4 CPU-minutes on another
machine, which ran the benches about 1.5 times as fast. The budget's 140 CPU-minutes for today's content holds
on that machine and not on the machine of these runs, and the runs of d2d81bf and c91242e exceed the 180
CPU-minutes of the whole specification, so ci_time stands in signoff/pending with these figures. The run
minutes of commit d2d81bf by bench, scaled to its total, are below. The row "all" is the whole of
``make check``, whose builds, tests, extraction, DRC and LVS the benches' rows absorb.

============================================  =============  =====  ===========
Bench                                         Configuration  Runs   CPU-minutes
============================================  =============  =====  ===========
threshold                                     chiq           34     31.8
chain                                         chiq           4      29.2
model                                         chiq           4      21.9
code_change                                   chiq           4      15.3
residue                                       chiq           2      12.7
reset                                         core           3      9.7
gain                                          chiq           4      9.3
settle                                        chiq           2      7.7
residue                                       crossing       1      5.9
flow                                          chiq           1      5.6
typ                                           chiq           1      5.4
threshold, fault threshold_diode_copy         chiq           4      5.4
chain_code0                                   chiq           2      4.7
reset                                         chiq           4      4.2
lag                                           chiq           4      4.1
threshold_code0                               chiq           4      3.8
nearmiss                                      chiq           2      3.7
gain, fault clamp_width_slip                  chiq           4      2.9
loop                                          core           3      2.7
noise                                         chiq           4      2.7
comparator                                    core           3      1.9
power                                         chiq           1      1.2
loop                                          chiq           4      1.2
ladder                                        chiq           4      1.1
ctrl_demo                                     chiq           2      1.0
ladder                                        crossing       1      0.8
comparator                                    chiq           4      0.7
pump                                          chiq           30     0.4
logic                                         chiq           1      0.3
pump                                          core           3      0.1
logic, fault arm_early                        chiq           1      0.1
all                                                          145    197.7
============================================  =============  =====  ===========

Model
-----

chiq/model.py describes one corner's channel by the parameters below, and the model bench measures each of
them at every corner from short block runs on the same netlists as the other benches.

============================  ===========================================================  ==================
Parameter                     Meaning                                                      Block run
============================  ===========================================================  ==================
feedback_ff                   Cf, from the charge gain less the finite-gain term           noise deck, 10 Hz
open_loop_gain_db             open-loop gain with out at vpre                              noise deck, 10 Hz
open_loop_gain_29fc_db        open-loop gain with out at 29 fC over vpre                   noise deck, 10 Hz
amplifier_pf                  input capacitance beside the sensor                          .noise at 2, 4 pF
series_white_nv               series white density at the input, nV/sqrt(Hz)               .noise at 2 pF
series_flicker_nv             series 1/f density at 1 Hz, nV/sqrt(Hz)                      .noise at 2 pF
sampled_e                     kT/C2 and the clamp's kT/C referred to the input, e- rms     MIM probes, gain
filter_tau_ns                 filter time constant of each code                            ac, filtered/out
column_gain, column_offset_v  gain and offset of col in the preamplifier output v          transfer slots
column_quadratic_per_v        v^2 term of col over its gain, per V                         transfer slots
column_cubic_per_v2           v^3 term of col over its gain, per V^2                       transfer slots
column_quartic_per_v3         v^4 term of col over its gain, per V^3                       transfer slots
threshold_fc                  pump threshold                                               bisection
pump_fc                       pump height                                                  pump deck
comparator_delay_ns           comparator delay at 10 mV overdrive                          comparator deck
leakage_pa                    sensor leakage                                               the corner
============================  ===========================================================  ==================

The preamplifier's output for a charge Q is Q / (Cf (1 + Ctot / (A Cf))), with 1/A taken as linear in the
output level between the two loop points. A slot pumps when the charge pulse of 100 ns and the leakage reach
the threshold, plus the comparator's delay, within the arm window of u + 2 cycles. The column level of a
residue whose preamplifier output is v is offset + gain (v + a v^2 + b v^3 + c v^4). The model bench fits
these five terms by least squares to six slots of 16 us with the pump disarmed, at -2, 2, 10, 20, 26 and 31
fC, so the model carries the curvature of the transistors' residue over its whole range, the bend at the
bottom of the swing at ff_hot included. These slots follow two empty lead slots, because the slot after the
first lead still reads 1 to 2.5 mV high. The bench prints the fit's worst slot as transfer_fit_pct.
Reconstruction uses the line through the slots at 2 and 20 fC and the pump height, as the transistor benches
do. The ENC is the quadrature sum of the series terms, weighted by the filter's single pole and the CDS
difference over 8u cycles and scaled by the whole input capacitance, the leakage's shot noise over the same
interval, and the sampled term.

The model bench then runs the whole channel under its controller through eight slots of 16 us over 0 to 42 fC
and compares the reconstructed charge of each slot with the model's on the same charge. The 16 us slot takes
half the run time of the 32 us slot and exercises the same blocks. chiq/model.py holds the typical parameters
that the bench printed at tt on the extracted core of commit 7eac046, which the records of ``make enc``,
``make photons`` and ``make linearity`` use.

Controller
----------

rtl/chiq_ctrl.sv is the slot controller of the architecture's table. After rst_n rises it holds the channel
idle for 120 cycles of its clock, 12 us at 10 MHz, whatever run does. The idle outputs are those of reset,
with rst, pre and clr high and every other output low. The slot's cycle register counts the idle, and a flag
that only rst_n clears marks its end, so the wait and the not-valid first slot add one register each. Slots
then start on the first clock edge with run high. The first slot after an idle runs the whole table, xfer and
arm included, but its valid and msb stay low throughout, because its filter and CDS start from the idle state.
Later slots are valid from cycle 20u to the end of the slot.

A fall of run returns the channel to the idle on the next clock edge, and the slot under way is lost. When
run rises again the next slot starts on the first clock edge with run high, without a second wait of 12 us,
and it reads not valid. The wait serves the bias, which runs from power-up whatever run does, and rst stays
high through the idle, so the held gates keep sampling their bias while run is low. An array that pauses
between frames therefore loses one slot rather than 12 us. A low rst_n returns the controller to the idle at
once and starts the wait again.

The controller's bench (tests/ctrl/controller_bench.py, cocotb on Icarus) runs 37 slots at 10 MHz, every code
three times with random charges, and checks every output at every cycle against the table. The model answers
each slot with its comparator edge, and a bench gate sets pump_bit only while arm is high. run is high before
rst_n rises, and the bench checks the idle levels at every cycle of the start-up idle, the first slot's start
on the 121st clock edge after rst_n, and valid and msb low through that slot, which pumps. The bench also
changes the slot select twice in every slot, drops run in mid slot, sends comparator edges outside arm, and
asserts rst_n at power-up and between edges, after which every output must be known and idle. After each reset
in mid slot it drops run for a while, once inside the 120 cycles and once past them, and the next slot must
start on the 121st edge or on the first edge with run high after it. ``python3 -m chiq.logic`` runs it and
prints the failures, the checks and the outputs found unknown.

flow/run.py takes the controller through the kit's stock OpenROAD flow for sky130hd at 10 MHz to detailed
routing, then times the routed design with OpenSTA at the slow (ss, 100 C, 1.60 V, high RC) and fast (ff,
-40 C, 1.95 V, low RC) Liberty corners, one at a time, with a 5% derate. Outputs must settle within a tenth of
the cycle, the tolerance of the phase edges at the switches, so their budget is 10 ns. The power comes from
the routed netlist simulated in Icarus through one 32 us slot at the typical corner, the second after the
start-up idle, since the first reads not valid.

Power-up
~~~~~~~~

The channel needs its supplies and its reference before the controller leaves reset. vdd, agnd, vpump and the
2 uA into iref must be present before rst_n rises, and the 10 MHz clock must run from then on, since the idle
is counted in its cycles. The controller itself makes the 12 us that the bias and the held gates need before
the first slot, and that slot's data is not valid and is discarded. run may rise with rst_n or at any time
after it. The slot benches start with the supplies and iref present and raise rst_n and run together at
200 ns, so cycle 0 of the first slot falls at 12.25 us. The power bench ramps vdd over 10 us and raises
rst_n and run at 12 us.

The 32 us slot needs little of the idle. With the count cut to 10 cycles by hand, the typ bench's first
valid slot read its 5 fC 0.018 fC low against 0.001 fC with the full idle (extracted core at tt, commit
c187207 with that one change). The 4 us slot is the one that needs it, since a 1 us idle left chain_code0
6.2% out (Design failures, Bias not settled after power-up).
