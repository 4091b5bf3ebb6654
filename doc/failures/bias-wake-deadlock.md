# Bias: 175 ns wake-up

A wake-up transient of the block bench at tt took 175 ns after pd release before the outputs were within 5%, against 40 ns for the bias tree.

Cause: the replica that biases the NMOS cascodes is fed from the PMOS mirror, and the PMOS master is fed by an NMOS sink under one of those cascodes. Only a 1 uA trickle broke this loop, so the cascode gate rose at about 10 mV/ns. The reference current alone also took 40 ns to charge the mirror gate.

Fix: for about 10 ns after release, set by an rppd and MIM delay on pdh, we push charge into the NMOS mirror gate and the cascode gate, and pull the PMOS gate and its cascode gate down. A first version with a 30 ns delay and 100 uA kicks overshot ibias to three times its value and still took 59 ns. With the shorter delay and about 50 to 200 uA, the outputs are within 5% in 31 to 35 ns and within 1% in 37 to 48 ns at tt, ss_cold, ss_hot and ff_hot. The trickle stays, because without it the tree would not start at power-up with pd held low.
