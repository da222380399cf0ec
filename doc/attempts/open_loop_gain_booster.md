# Open-loop gain, second round, third attempt: a longer booster and a lower vpre

This attempt lowered the bottom of the stack instead of raising its top. The booster that regulates the nmos
cascode became w=8 l=2 on a w=4 l=4 load, which holds the sink drain lower, and vpre moved from 0.19 V to
0.17 V over the sink drain, so the output's swing above vpre gains 20 mV. An nmos cascode of twice the width
came with it.

On the schematic, with the preamp fixture of benches/headroom.sp, it gave 75.7 dB at vpre - 50 mV at ff_hot
and 51.6 dB at vpre + 0.8 V at the cold crossing. On the extracted preamp the residue at that crossing stayed
within 0.089% of 42 fC of its line (configuration crossing, run by hand on commit e0053d0). The wider nmos
cascode slowed the booster after the fb step at code 0 and was taken back to w=80 (Design failures, Wide nmos
cascode slows the booster). The rest is kept, and it is the design that the figures below describe.

No corner reaches 85 dB over the whole range. A second stage would have to be non-inverting to keep the single
pmos input, which leaves no Miller compensation, so the residue rows carry the linearity that the gain was
asked for instead. The CI run of commit a26753d on the extracted core gives these figures.

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| open-loop gain at vpre - 50 mV | 70.5 dB (ff_hot) | 85.0 dB (ss_cold) | at least 85 dB |
| open-loop gain at vpre + 0.85 V | 35.4 dB (ss_cold) | 76.0 dB (ff_hot) | at least 85 dB |
| open-loop gain at 29 fC over vpre | 78.0 dB (ss_hot) | 80.9 dB (tt) | at least 85 dB |
| open-loop gain at 31 fC over vpre | 75.4 dB (ss_hot) | 79.0 dB (tt) | at least 85 dB |
| the same at 29 fC, 1.7 V with low MIM and resistors, cold | 63.2 dB | | at least 85 dB |
| the same at 31 fC, 1.7 V with low MIM and resistors, cold | 50.7 dB | | at least 85 dB |
| residue's distance from its line, -2 to 31 fC | 0.2472% of 42 fC (ff_hot) | | at most 0.25% of 42 fC |
| the same, 1.7 V with low MIM and resistors, cold | 0.0873% of 42 fC | | at most 0.25% of 42 fC |
