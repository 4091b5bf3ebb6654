# Bias: stuck asleep at ss_cold

A block bench at ss_cold released pd and the block stayed asleep. pdh and pdhb both sat near 0 V, and vddh drew 171 uA.

Cause: the vdda-absent detector is a half latch whose node is pulled low by an hv NMOS gated by vdda and held high by a weak PMOS. At 1.14 V and -20 C the NMOS (1 um by 2 um) was weaker than the holder (0.5 um by 4 um), so the detector stayed set and its force device held the awake node of the level shifter low against the shifter's own pull-up.

Fix: we lengthened the holder to 10 um (about 4 uA) and widened the pull-down to 2 um at 1 um length. The detector now clears whenever vdda is present, at every corner, and power-up with vddh alone still sets it within 0.5 us.
