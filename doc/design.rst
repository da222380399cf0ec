Design of the channel
=====================

The channel integrates one pixel's charge per slot on the preamplifier's feedback capacitor, removes 21 fC
with one asynchronous pump when the preamplifier output crosses a charge-referred threshold, and hands the
residue through a low-pass filter and a clamp CDS to a column follower. Every block is a hand-written SPICE
subcircuit in cells/, sized for the reason written beside each device. chiq_channel joins the seven blocks with
the pump latch, the arm gate and the kit buffers and inverters that drive the switches.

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
       cascode regulated by a booster that holds the sink drain at the booster's Vgs, a sink of 40 long
       reference units over 4.9 kOhm of degeneration, and Cf, one 45 fF cap_mim_m3_1 unit. The sink gate, the
       pmos cascode gate and the booster load gate sample their bias while rst is high and hold it through the
       slot.
     - 41 uA
   * - chiq_reset
     - rst (input to output), pre (Cf plate to vpre) and fb (Cf plate to output), each a 0.15 um nfet with a
       0.35 um lvt pfet.
     - 0
   * - chiq_comparator
     - C_r of two Cf units, the threshold current I_th, refclr and refchg gates, a two-stage comparator with
       hysteresis and a swing clamp.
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
     - C1 of 2.9 pF clamped to vss by s1, C2 of 0.25 pF taken by s2 and returned through C1 while rst is high,
       and an lvt pfet follower in its own well on an 8 uA source whose gate is held through the slot.
     - 8 uA
   * - chiq_bias
     - The degenerated 2 uA reference of two sink units, mirror gates, a dedicated diode of seven I_th copies
       for the threshold current, the pmos cascode replica, and vpre a fixed step over a replica of the
       booster.
     - 7 uA with iref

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

The controller drives the phases of the architecture's slot table, with u = code + 1 cycles of 100 ns.
During rst the preamplifier sits in unity feedback, its sink gate and the column source gate take their bias,
and pre holds the plate of Cf on vpre. The filter input rests on vpre. When fb closes the output settles at vpre
plus a few mV of injected charge, and the filter joins it without a step. The clamp s1 sets C1's far plate to
vclamp, refclr then copies the preamplifier baseline onto C_r, and refchg charges C_r with I_th for four
cycles, so the reference stands a charge of I_th T_ref Cf / C_r above the baseline.

xfer starts the sensor current at cycle 12u+1. arm passes the comparator's edge to the pump latch until cycle
13u+3. A pump moves Cp's plate to vpump, which cancels 21 fC at the input. The filter then settles within the
window up to the fall of s2 at half the slot, where C2 takes the residue. The controller latches the
synchronised pump bit as msb at the same edge, and the column carries the residue until the slot ends.

Bias levels
-----------

The sink needs 0.1 V for its degeneration and about 0.3 V to saturate, so the bias floor under the nmos
cascode sits near 0.55 V and vpre near 0.73 V at tt (0.67 V at ff_hot, 0.78 V at ss_cold, from the operating
point of the noise bench in the sign-off run of commit c2d1c07, schematic). vpre therefore lies above the plan's 0.45 V. The residue needs about 0.6 V above
vpre at the slow corners and 0.8 V at ff_hot, where vdd is 1.9 V, so the stack keeps its headroom over the
residue range, but not to vpre + 0.85 V at 1.7 V. vclamp sits near 0.25 V so the column follower stays linear
at 1.7 V.

Threshold
---------

Cf, C_r and Cp are MIM capacitors, so the threshold follows the MIM corner. The threshold bench of the
sign-off run of commit c2d1c07 puts it between 26.6 and 27.0 fC over the four corners, on the schematic. The preamplifier's closed-loop output
resistance of about 100 kOhm drives the filter, so the preamplifier output reaches three quarters of a charge
step at once and the rest with the filter's time constant. The threshold bench therefore runs the whole
channel, and I_th is set with that creep included. The filter resistance of the long codes must stay at least
three times that output resistance (330 kOhm at code 7), so that the creep left when arm falls stays under a
tenth of the threshold window at every corner.

Simulation settings
-------------------

Every run uses trtol=1 and chgtol=1e-16 with a 20 ns output step. With ngspice's defaults the comparator's
edge crossed in one time step and the pump latch missed it, because the flip-flop's internal charges lie below
the default charge tolerance.
