# Bias decoupling to vddh slowed the rail start

We decoupled the bias tree's PMOS mirror gate and cascode gate, and the rail amplifier's PMOS bias gate, to vddh with 0.25 pF each, so that their currents hold while vddh ripples. With the driver of commit f5502c9 the wakeup bench at ss_hot then gave 80 ns with data high and 163 ns with data low, against 61 and 124 ns without the capacitors and the 150 ns of the wake-up budget. A trial with 1.75 pF on each bias gate left the VCSEL at 2.65 mA 80 ns after release with data high.

## Cause

For about 10 ns after release the wake kick pulls a fixed charge out of the PMOS gate and its cascode gate. It was sized for the devices' own gate capacitance, about 1 pF on the mirror gate and 0.3 pF on the cascode gate, so 0.25 pF more held the cascode gate near half its kick. The PMOS outputs then feed the rail and the modulation tail later, and the driver's source gate overshoots later and further.

## Fix

The capacitors are now 0.1 pF, ten times the estimated wire load that these gates have to vss, and the kicks are widened to about 250 uA (mirror gate) and 150 uA (cascode gate), so they carry the capacitors' charge too. The wakeup bench gives, on the schematic on 2026-12-20 with the driver of f5502c9 (`signoff sim signoff/ricsel.toml wakeup --corner tt,ss_cold,ss_hot,ff_hot`):

| corner | wake, data high | rail start-up, data low |
|---|---|---|
| tt | 24.3 ns | 94.8 ns |
| ss_cold | 36.8 ns | 114.3 ns |
| ss_hot | 59.4 ns | 119.0 ns |
| ff_hot | 19.9 ns | 92.1 ns |

The remaining slow part of the data-low start is the driver's source gate, which overshoots while the rail starts and settles over about 100 ns. The driver of commit 0dffe33 takes 145 ns (data high) and 194 ns (data low) at ss_hot with these bias and rail blocks and 145 and 193 ns with the first ones, so the decoupling costs it nothing. With the driver of commit 2afffae it gives 31.5 to 41.9 ns (data high) and 50.3 to 61.6 ns (data low) at tt, ss_hot and ff_hot, while at ss_cold the data-low current settles at 1.489 mA, outside 10% of the 1.35 mA zero level, so the start-up is not measured there.
