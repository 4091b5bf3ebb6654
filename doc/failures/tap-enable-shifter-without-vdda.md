# Tap: sequence bench stopped at the end of the vddh ramp

With the wake kick split between the core and the tap, the sequence bench at ss_cold stopped with "timestep too small" at 1.008 us, the end of the 1 us vddh ramp in the case with vdda absent from the start (`signoff sim signoff/ricsel.toml sequence --corner ss_cold`, driver extracted). The same bench had run to the end with the first tap.

Cause: without vdda, en and its inverted copy are both at 0 V, so neither pull-down of the tap's en level shifter conducts, and nothing set the pair while vddh ramped. The channel was asleep all the same, because the core's pdhb held it there, but the pair's two nodes were left to its PMOS loads and their coupling. We did not isolate the stop further than this.

Fix: the core's absent signal, which already forces the core's own shifter into power-down, now goes to every tap and pulls the enabled side of its pair low, as the core's xabsentforce does. With vdda present absent is low and the device is off. The sequence bench then ran to the end at ss_cold with every row met (vddh 0.287 uA with vdda absent, 0.300 uA after vdda was lost).
