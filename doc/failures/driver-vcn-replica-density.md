# Driver: narrower cascodes left the switch near triode

With the NMOS cascodes narrowed from 200 um to 100 um, the whole circuit at ff_hot kept 3.5% of the tail in the off switch at 400 mVppd at the pins, against 1.1% on the driver bench. A scratch copy of the prbs deck showed the conducting switch drain at 0.54 V over a tail node at 0.42 V, so the switch had 0.125 V of VDS and needed a larger VGS for its current. The off switch sits that much nearer its threshold.

Cause: vcn is the drop across its resistor plus the VGS of a replica that was sized for the 200 um cascodes. At half the width the cascodes run at twice the replica's density, so their VGS exceeded the replica's by about 0.2 V and the switch drains fell by as much.

Fix: the replica is 1.5 um, the density of the 100 um cascodes at 3.3 mA. The conducting drain is back near 0.7 V, and the off drain peaks at 1.31 V at ss_cold with 800 mVppd at the pins (scratch copy of the prbs deck, 2026-12-21, schematic), under the 1.5 V that thin oxide may see.
