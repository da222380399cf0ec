# Open-loop gain, second round, first attempt: the input device's drain nearer vdd

The single telescopic stage leaves about 0.7 V between its rails at 1.7 V, and the residue needs the preamp
output from vpre - 50 mV up to its 31 fC level, 0.81 V over vpre with the MIM at its low corner. This attempt
moved the stack's headroom towards the top of the swing by holding the drain of the input device 0.17 V under
vdd instead of 0.27 V.

It was run with the preamp fixture of benches/headroom.sp on the schematic at the four locked corners and at
both ends of the crossing of 1.7 V with low MIM and resistors, with the held gates floating as they do in a
slot. The input device left saturation, and the open-loop gain with the output at vpre fell by 6 to 10 dB at
every corner, so no level of the swing came nearer 85 dB. The change was dropped.

The release it started from gave 73.3 dB at vpre - 50 mV at ff_hot and 41.5 dB at vpre + 0.8 V at the cold
crossing.
