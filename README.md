# chiq

chiq is a charge-integrating readout channel for one column of a rolling-shutter X-ray pixel sensor, on SKY130
at 1.8 V. A PMOS-input telescopic cascode preamplifier integrates the pixel charge on a 45 fF MIM feedback
capacitor. Its sink and pmos cascode gates hold the bias they sampled during reset, and a booster regulates
the nmos cascode. When the output crosses a charge-referred threshold near 26 fC, an asynchronous pump moves a
17.5 fF capacitor from agnd to vpump, and a flip-flop keeps that decision as the MSB. The pump removes 21 fC
at the input with the nominal capacitor and no wiring, and the extracted pump cell moves 19.1 to 26.6 fC over
tt, ss_cold and ff_hot in the drawn core's sign-off run below. The residue passes a switched res_high_po
low-pass filter and a clamp CDS, and a source follower drives it onto the column. A bias block mirrors every
current from the 2 uA reference, and a SystemVerilog controller times each slot of 4 to 32 us.

```
            vpump   agnd
              |      |
            [pump: Cp, gates] <----------------------------------+
              |                                                  | q
 sensor ------+--[preamp, Cf]--+--[lpf: R, C by tau]--[cds: C1, C2, follower]--> col
 2 pF, ileak  |                |                                 |
           [reset: rst pre fb] +--[comparator, C_r, I_th]--[and2 arm]--[dfrtp latch]--> pump_bit
 iref --> [bias] --> vsink vbn vbp vthreshold vcp vpre
 controller (d_cosim) --> kit buffers --> rst pre fb clr arm refclr refchg s1 s2 tau[2:0]
```

## Results

The tables hold the figures of `make check` in a CI run of commit d2d81bf on a clean clone, which ran
`signoff run` on signoff/chiq.toml, signoff/core.toml and signoff/crossing.toml. The channel's run ended in
SIGNOFF OPEN, because rows of the specification still stand open in signoff/pending, so the channel is not
signed off. The preamp, reset, pump cell and comparator are simulated from their extracted layouts, and the
filter, CDS, bias, latch and drivers from their schematics with estimated wire loads. The noise figures are
estimates from ngspice's .noise weighted by the filter and the CDS, with kT/C and leakage terms added. The
model row compares the model, with the parameters that its bench measured at each corner, against the
transistors. The supply current counts the channel's blocks, its pump latch, arm gate and switch drivers at
tt. The controller's phase generator is shared by the columns of the array, so its power comes apart from its
routed flow. A row marked pending stands in signoff/pending with its figure, a row marked out of reach stands
there too with the records of its three attempts, and the two stretch rows are printed and gate nothing. The
rows marked at two corners run in CI at the corners that bound them, and doc/records/corners.md holds them at
every corner (`make corners` on commit c716783).

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| ENC, 2 pF, 32 us slot (estimate) | at most 150 e- | 129.9 e- (89.6 to 129.9) | ff_hot | met |
| ENC at tt, stretch (estimate) | at most 100 e- | 103.9 e- | tt | missed, stretch |
| ENC, 8 us slot, stretch (estimate) | at most 200 e- | 197.8 e- (146.2 to 197.8) | ss_hot | met, stretch |
| reconstructed charge, 32 us slots | at most 1% of 42 fC | 0.14% (0.04 to 0.14) | ff_hot | met |
| reconstructed charge at tt (function_typical) | at most 1% of 42 fC | 0.04% | tt | met |
| first valid slot after power-up, run high from rst_n (DR19) | at most 1% of 42 fC | 0.027% | tt | met |
| residue gain at col | 12 to 25 mV/fC | 14.5 to 19.1 mV/fC | ss_hot, ff_hot | met |
| pump threshold | 23 to 29 fC | 24.8 to 27.0 fC | ff_hot, ss_hot | met |
| threshold spread, one sigma over the mean, 30 samples | at most 2.67% | 1.47% | tt | met |
| preamp phase margin | at least 55 deg | 91.1 deg | ss_cold | met |
| supply current at 1.8 V | at most 64 uA | 60.1 uA | tt | met |
| model against transistors | at most 1% of 42 fC | 0.13% (0.03 to 0.13) | ss_hot | met |
| model's column transfer against the residue (DR20) | at most 0.05% of 42 fC | 0.012% | ff_hot | met |
| controller bench, failed checks of 98,018 | 0 | 0 | RTL | met |
| controller outputs unknown after reset | 0 | 0 | RTL | met |
| violations after detailed routing | 0 | 0 | routed | met |
| setup and hold slack, slow corner, 5% derate | at least 0 ns | 7.698 ns and 0.472 ns | routed | met |
| setup and hold slack, fast corner, 5% derate | at least 0 ns | 9.075 ns and 0.157 ns | routed | met |
| reconstructed charge, 4 us slots, at two corners | at most 1% of 42 fC | 0.36% (0.13 to 0.36) | ss_hot | met |
| pumped and empty slots right after a change of slot code from 0 to 1, 1 to 0 and 0 to 7 (DR34) | at most 1% of 42 fC | 0.14% (0.05 to 0.14) | ss_cold | met |
| pump threshold, 4 us slot | 23 to 29 fC | 25.2 to 26.5 fC | tt, ss_hot | met |
| threshold within 24.6 to 27.4 fC, 32 us and 4 us slots (DR18) | 24.6 to 27.4 fC | 24.8 to 27.0 fC | ff_hot, ss_hot | met |
| threshold spread within its budget (DR18) | at most 1.8% | 1.47% | tt | met |
| pump height spread, one sigma over the mean, 30 samples | at most 0.67% | 0.16% | tt | met |
| whole slots 0.05 fC about the threshold, at two corners (DR1) | at most 1% of 42 fC | 0.12% | ff_hot | met |
| step left to settle at s2, worst code, at two corners (DR6) | at most 0.2% | 0.11% | ss_hot | met |
| baseline drift under the threshold reference, worst code, at two corners (DR17) | at most 10 mV | 7.0 mV | ff_hot | met |
| baseline drift under the clamp, worst code, at two corners (DR17) | at most 10 mV | 4.1 mV | ff_hot | met |
| residue off its line, -2 to 31 fC, pump disarmed, at two corners (DR12) | at most 0.25% of 42 fC | 0.241% | ff_hot | met |
| empty 4 us slot after a full-scale slot against one after an empty slot (DR33) | within 0.1% of 42 fC | 0.048% (0.002 to 0.048) | ff_hot | met |
| input error when rst falls, from idle and after a pumped slot (DR2, DR33) | within 1 mV | 0.10 mV | ff_hot | met |
| reset loop phase margin (DR2) | at least 55 deg | 61.6 deg | ss_hot | met |
| open-loop gain at vpre - 50 mV (DR7) | at least 85 dB | 70.5 dB (70.5 to 85.0) | ff_hot | out of reach |
| open-loop gain at vpre + 0.85 V (DR7) | at least 85 dB | 35.4 dB (35.4 to 76.0) | ss_cold | out of reach |
| open-loop gain at 29 fC (DR12) | at least 85 dB | 78.0 dB (78.0 to 80.9) | ss_hot | out of reach |
| open-loop gain at 31 fC (DR16) | at least 85 dB | 75.4 dB (75.4 to 79.0) | ss_hot | out of reach |
| fb gate pole (DR9) | at least 50 MHz | 572 MHz | ss_hot | met |
| comparator delay at 10 mV overdrive | at most 50 ns | 40.3 ns | ss_cold | met |
| controller edges off the slot table | 0 | 0 | tt, ss_cold | met |

The three planted faults of this configuration (a threshold diode copy left out, a decimal point slipped in
the clamp capacitor's width, and arm closing a cycle early) each failed their row in that run. The whole CI
run took 28 minutes 17 seconds on 8 cores and 197.7 CPU-minutes in `make check`, and a second clean-clone run,
on commit c91242e with the same figures in every row, 30 minutes 24 seconds and 213.4 CPU-minutes. Both are
over the 140 CPU-minutes that the budget gives today's content and the 180 of the whole specification, and the
second is over its 30 minutes, so ci_time stands in signoff/pending. The same run of commit ac57a39, before
the code_change bench, took 23 minutes 53 seconds and 164.0 CPU-minutes on that machine, where another machine
had run the same benches in 105.9 to 124.4 CPU-minutes (doc/design.rst, Sign-off run time).

signoff/crossing.toml judges the preamp's headroom at 1.7 V with the MIM and resistors at their low corner,
cold, which the locked corners do not pair. Its run in the same CI run ended in SIGNOFF OPEN.

| Row | Limit | Figure | Status |
|---|---|---|---|
| residue off its line, -2 to 31 fC, pump disarmed | at most 0.25% of 42 fC | 0.088% | met |
| open-loop gain at 29 fC | at least 85 dB | 63.2 dB | out of reach |
| open-loop gain at 31 fC | at least 85 dB | 50.7 dB | out of reach |

The drawn core has its own configuration, signoff/core.toml. Its run in the same CI run ended in SIGNOFF PASS:
DRC in the kit's KLayout deck and Magic's rules, LVS against the schematic, one row on each block alone at tt,
ss_cold and ff_hot, and its planted layout fault (a dummy MIM unit wired into C_r), which LVS caught.

| Cell | Area | Core row | Limit | Worst figure |
|---|---|---|---|---|
| chiq_preamp | 11,160 um² | loop phase margin with the sensor and Cf | at least 55 deg | 91.1 deg |
| chiq_comparator | 2,862 um² | delay at 10 mV overdrive | at most 50 ns | 40.3 ns |
| chiq_pump | 429 um² | charge moved into the held input | 16 to 28 fC | 19.1 to 26.6 fC |
| chiq_reset | 132 um² | input error when rst falls | within 1 mV | 0.10 mV |

doc/core.png shows the four cells, drawn by layout/plot.py.

## Model and controller

chiq/model.py carries each corner's measured gain and curvature, pump height, threshold and noise. The model
bench measures them at every corner from short block runs, fits the column transfer to six residue slots with
the pump disarmed, runs the whole channel through eight 16 us slots over 0 to 42 fC, and holds the two
reconstructions to 1% of 42 fC. The records that only the model can make are in doc/records (ENC against
sensor capacitance and slot, the 8 keV line, and a 1024-level linearity scan beside the residue bench at tt),
and doc/datasheet.md gathers them with the sign-off table. The controller makes its own 12 us idle after rst_n
and marks the first slot after it not valid. It has its own self-checking cocotb bench around the model, which
also holds the reset test, and flow/run.py takes it through the kit's stock OpenROAD flow to a routed design
timed at the slow and fast corners. doc/design.rst describes both.

## Setting up and running

chiq needs ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenSTA and Yosys,
the OpenROAD flow scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3 with venv, and
`signoff`, the project's sign-off command, which is installed on the machine and is not part of this
repository. Only a run whose last line reads SIGNOFF PASS is signed off. The Makefile makes its own Python
environment in build/venv with numpy, scipy, pytest, matplotlib and cocotb.

| Command | What it does |
|---|---|
| `make typ` | builds the controller and the core and runs the whole channel at tt through nine 32 us slots of 0 to 42 fC |
| `make check` | the tests of the measurement code, then `signoff run` on each configuration in signoff/, side by side |
| `make mc` | the threshold and pump benches over 30 fixed-seed mismatch samples at tt, and the threshold bench again at ss_hot, with their spreads |
| `make corners` | runs the project rows that CI runs only at their bounding corners (residue, settle, chain_code0, nearmiss) at every corner, and writes doc/records/corners.md |
| `make core` | draws the four core leaves with Magic into build/layout |
| `make pex` | extracts them into build/extracted with `signoff extract` |
| `make enc` | fits the model's ENC as a + b per pF over 1, 2 and 4 pF and 8, 16 and 32 us slots, and checks 1 and 4 pF against .noise at tt |
| `make photons` | draws 20,000 events of the 8 keV line and of a line at the threshold through the model, with their FWHM |
| `make linearity` | scans 0 to 42 fC in 1024 levels on the model, with INL and DNL, and compares the residue's distance from its line with the residue bench at tt |
| `make ctrl` | the controller's bench and reset test in Icarus, then its OpenROAD flow and timing |
| `make datasheet` | writes doc/datasheet.md from the last `signoff run signoff/chiq.toml` and the model's records |

`.ci/run` checks that the tools are there, runs `make check`, prints the cores it had, its wall time and the CPU-minutes of `make check`, and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit for each block, and chiq_channel, which the benches include |
| layout | the Magic script that draws the core and the script that plots it |
| rtl | the slot controller and its d_cosim wrapper |
| flow | the controller's OpenROAD flow configuration, constraints and script |
| benches | ngspice decks, one for each bench of the configurations, and the corners and benches run by hand |
| chiq | the model, its bench and records, and the measurement code: reconstruction, threshold bisection, noise weighting |
| tests | pytest cases, the controller's cocotb bench, and the planted faults |
| signoff | the locked limits, the three configurations and the pending list |
| doc | design notes, design review table, design failures, the datasheet, the model's records and the core plot |
