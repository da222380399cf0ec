# Open-loop gain, second round, second attempt: a wider pmos cascode

With the input device's drain where it was, this attempt gave the pmos cascode twice its width, so that it
needs less Vsg and leaves more of the swing's top to the output.

It was run with the preamp fixture of benches/headroom.sp on the schematic at the four locked corners and at
both ends of the crossing of 1.7 V with low MIM and resistors, with the held gates floating. The gain at the
top of the swing fell by 1 to 3 dB instead of rising, because the cascode's held gate, now twice the
capacitance, couples more of the output onto itself. The change was dropped.
