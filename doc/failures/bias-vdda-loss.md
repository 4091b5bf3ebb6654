# Bias: milliseconds to power down after vdda loss

A block bench that removed vdda while the block was awake left the level shifter awake. At tt pdh rose 9.4 ms later, at ff_hot 44 us later, at ss_hot about 1 ms later, and at ss_cold not within 20 ms.

Cause: with vdda gone, the detector node absent was lifted only by the leakage of an off PMOS, which at ss_cold never overcame the leakage pulling absent down. Nothing else could charge it, because the first cut allowed no current into the detector in either state.

Fix: we added a bleed from vddh into absent that flows only while awake. A small PMOS gated by pdh opens it, and two 200 um long PMOS gated by vdda set it, 16 to 26 nA with vdda present and about three times that once vdda is gone. Asleep pdh closes it. A first version put the long devices next to absent. Their gate capacitance then coupled the falling vdda into absent, which went to -0.35 V at ss_hot and took 3.7 us to trip. With the switch between them and absent, the block falls into power-down 1.2 to 2.5 us after vdda reaches 0 at tt, ss_cold, ss_hot and ff_hot.
