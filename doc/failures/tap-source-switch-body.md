# Tap: ibias 3% low at the slow corners

The first tap bench gave ibias 193.9 uA at ss_cold and 195.8 uA at ss_hot, against 200.8 uA at tt, while the PMOS outputs of the same tap were within 0.3%.

Cause: ibias is steered to the driver by an hv PMOS switch whose source sits at the driver's reference diode level, 1.9 V at ss_cold. With its well on vddh the switch had 1.2 V of back bias, and at vddh 3.135 V and -20 C its threshold left it so little overdrive that it dropped 1.48 V at 200 uA. The NMOS cascode below it was pushed into triode and its lv mirror drain fell from 0.58 V to 0.38 V.

Fix: the output switch and the dump switch each sit in their own well, tied to their source, as the PMOS master cascode does, and are twice as wide (16 um). The switch now drops 0.1 V at ss_cold, and ibias reads 200.5 to 200.9 uA at the four corners (`signoff sim signoff/ricsel.toml tap --corner tt,ss_cold,ss_hot,ff_hot -j 2`, schematic).
