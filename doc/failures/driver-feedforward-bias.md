# Driver: feed-forward bias slowed wake-up and starved the source

The feed-forward fingers first took their gate bias from the source gate through a resistor into a 3.7 pF capacitor to vddh. With 26 kohm the whole circuit's mean VCSEL current fell to 2.41 mA at tt, since the prbs bench measures about 200 ns after release and the twelve fingers were still mostly off. With 5.2 kohm the mean was right, but the wakeup bench at ss_hot took 143 ns with data high and 189 ns with data low, against 44 and 58 ns for the first cut.

Cause: the capacitor hung on the source gate, which the bias block slews with 200 uA, so the source gate and the vcn leg that copies it settled with a time constant of about 40 ns. Each edge also left the coupling capacitor's charge on that node, so the fingers' DC followed the data density.

Fix: the fingers' gates return through 1.3 kohm to a diode of their own, four source-sized fingers at 200 uA from a tail-density sink behind an hv device gated by vdda. The node is low-impedance, parks with the source gate and settles with the tail. The wakeup bench now gives 42.6 ns with data high and 60.1 ns with data low at ss_hot, and 42.7 and 52.9 ns at ff_hot (`signoff sim signoff/ricsel.toml wakeup`, 2026-12-21, schematic).
