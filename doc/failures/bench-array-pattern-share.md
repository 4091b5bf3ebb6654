# Array bench: the mean followed the share of ones in the measured bits

The first array stimulus took the channels' PRBS7 phases from the first phase at which every channel's 64 measured
bits held a run of four ones and of four zeros. Those windows held 28 to 36 ones, so the mean current of a window is
1.35 mA plus 3.3 mA times 28/64 to 36/64, 2.79 to 3.21 mA before any error of the circuit. A trial run on a
four-channel stand-in made of four single channels (tt, schematic, not committed) read imean_min_ma = 2.768 mA
against the 2.7 mA row, with all four channels correct.

Four phases 32 bits apart can't all hold exactly 32 ones in 64 bits. The generator now takes, among the phases that
settle both levels in every channel, the one whose farthest channel is nearest to half ones: 31 to 34 ones, 2.95 to
3.10 mA at the design levels.
