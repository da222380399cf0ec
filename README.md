# chiq

chiq is a charge-integrating readout channel for one column of a rolling-shutter X-ray pixel sensor, on SKY130
at 1.8 V. A PMOS-input telescopic cascode preamplifier integrates the pixel charge on a 45 fF MIM feedback
capacitor. When its output crosses a charge-referred threshold near 26 fC, an asynchronous pump moves a 17.5 fF
capacitor from agnd to vpump and removes 21 fC at the input, and a flip-flop keeps that decision as the MSB. The
residue passes a switched res_high_po low-pass filter and a clamp CDS, and a source follower drives it onto the
column. A bias block mirrors every current from the 2 uA reference, and a SystemVerilog controller times each
slot of 4 to 32 us.

```
            vpump   agnd
              |      |
            [pump: Cp, gates] <----------------------------------+
              |                                                  | q
 sensor ------+--[preamp, Cf]--+--[lpf: R(tau), Cl]--[cds: C1, C2, follower]--> col
 2 pF, ileak  |                |                                 |
           [reset: rst pre fb] +--[comparator, C_r, I_th]--[and2 arm]--[dfrtp latch]--> pump_bit
 iref --> [bias] --> vsink vbn vbp vthreshold vcn vcp vpre vclamp
 controller (d_cosim) --> kit buffers --> rst pre fb clr arm refclr refchg s1 s2 tau[2:0]
```

## Results

The table holds the figures of the whole sign-off run `signoff run signoff/chiq.toml`, as `make check` calls
it, on commit c2d1c07. Later commits keep its circuits, and the CI run of the final commit gave the same figures. Every figure comes from the schematic with estimated wire loads, since no block is drawn
yet. The noise figures are estimates from ngspice's .noise weighted by the filter and the CDS, with kT/C and
leakage terms added. A row marked pending stands in signoff/pending with its figure, and the two stretch rows
are printed by the run and gate nothing. With the pending list of the same commit the run ends in SIGNOFF
OPEN, because rows and parts of the specification still stand open, so the channel is not signed off.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| ENC, 2 pF, 32 us slot (estimate) | at most 150 e- | 155.5 e- (130 to 155.5) | ff_hot | pending |
| ENC at tt, stretch (estimate) | at most 100 e- | 131.8 e- | tt | missed, stretch |
| ENC, 8 us slot, stretch (estimate) | at most 200 e- | 266.2 e- | ss_hot | missed, stretch |
| reconstructed charge, 32 us slots | at most 1% of 42 fC | 0.50% | ss_hot | met |
| reconstructed charge at tt (function_typical) | at most 1% of 42 fC | 0.10% | tt | met |
| residue gain at col | 12 to 25 mV/fC | 14.6 to 19.9 mV/fC | ss_cold, ff_hot | met |
| pump threshold | 23 to 29 fC | 26.6 to 27.0 fC | ff_hot, ss_hot | met |
| threshold spread, one sigma over the mean, 30 samples | at most 2.67% | 1.78% | tt | met |
| preamp phase margin | at least 55 deg | 94.4 deg | ff_hot | met |
| supply current at 1.8 V | at most 64 uA | 47.6 uA | tt | met |
| model against transistors | at most 1% of 42 fC | not built | | pending |
| controller bench, reset test, route and slack | 0 failures, 0 violations, slack at least 0 | not built | | pending |
| reconstructed charge, 4 us slots | at most 1% of 42 fC | 2.61% (1.97 to 2.61) | ff_hot | pending |
| pump threshold, 4 us slot | 23 to 29 fC | 25.5 to 27.5 fC | ss_cold, ff_hot | met |
| whole slots 0.05 fC about the threshold (DR1) | at most 1% of 42 fC | 0.14% | ff_hot | met |
| step left to settle at s2, worst code (DR6) | at most 0.2% | 0.48% (0.07 to 0.48) | ff_hot | pending |
| baseline drift under the threshold reference, worst code (R2) | at most 10 mV | 20.4 mV (7.1 to 20.4) | ff_hot | pending |
| baseline drift under the clamp, worst code (R2) | at most 10 mV | 6.7 mV | ss_cold | met |
| input error when rst falls (DR2) | within 1 mV | -0.17 mV | ss_hot | met |
| reset loop phase margin (DR2) | at least 55 deg | 56.5 deg | ss_hot | met |
| open-loop gain at vpre - 50 mV (DR7) | at least 85 dB | 51.4 dB (51.4 to 73.8) | ff_hot | pending |
| open-loop gain at vpre + 0.85 V (DR7) | at least 85 dB | saturated at 1.7 V, 66.6 dB at best | ss_hot | pending |
| fb gate pole (DR9) | at least 50 MHz | 256 MHz | ss_cold | met |
| comparator delay at 10 mV overdrive | at most 50 ns | 15.7 ns | ss_cold | met |
| controller edges off the slot table | 0 | 0 | tt, ss_cold | met |

## Setting up and running

chiq needs ngspice 45 with d_cosim, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy,
scipy and pytest, and `signoff`, the project's sign-off command, which is installed on the machine and is not
part of this repository. Only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make typ` | builds the controller and runs the whole channel at tt through nine 32 us slots of 0 to 42 fC |
| `make check` | the tests of the measurement code and the controller, then `signoff run` on each configuration in signoff/ |
| `make mc` | the threshold bench over 30 fixed-seed mismatch samples at tt |

`.ci/run` installs the Python packages into a virtual environment in build/, runs `make check` and prints
signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit for each block, and chiq_channel, which the benches include |
| rtl | the slot controller and its d_cosim wrapper |
| benches | ngspice decks, one for each bench of signoff/chiq.toml |
| chiq | measurement code: reconstruction, threshold bisection, noise weighting |
| tests | pytest cases, the controller testbench, and the planted fault |
| signoff | the locked limits, the configuration and the pending list |
| doc | design review table and design failures |
