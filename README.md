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

The table holds the figures of the last whole sign-off run, `signoff run signoff/chiq.toml` as `make check`
calls it, on the schematic with estimated wire loads. The noise figures are estimates from ngspice's .noise
weighted by the filter and the CDS. A row marked pending stands in signoff/pending with its figure.

RESULTS_TABLE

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
