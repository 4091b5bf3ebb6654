# VCSEL levels follow vddh ripple

The ripple bench (PRBS7, 50 mV of sine ripple at 37 MHz on vddh and 30 mV at 23 MHz on vdda) moved the settled levels of the VCSEL current 355 uA peak to peak at tt and 350 uA at ss_hot on the first driver, against 100 uA.

## Cause

The driver's source cascode gate vcp was decoupled to vss with 6 pF, so the source's VDS, at the edge of triode, followed vddh one to one. The bias tree's PMOS gates have no decoupling of their own and carry their devices' gate capacitance to vddh, so they follow vddh already, and decoupling them changed nothing that the bench can see: with vddh ripple alone at ss_hot the levels moved 96.4 uA without it and 96.1 uA with it.

## Fix

The driver of commit f5502c9 decouples vcp and the source gate to vddh, and so does that of commit 0dffe33. The bias tree's mirror gate and cascode gate and the rail amplifier's PMOS bias gate are decoupled to vddh with 0.1 pF each, so no PMOS gate on vddh leans on vss (the note "Bias decoupling to vddh slowed the rail start" has their size). The ripple bench gives, on the schematic on 2026-12-20 (driver f5502c9) and 2026-12-21 (driver 0dffe33) (`signoff sim signoff/ricsel.toml ripple --corner tt,ss_cold,ss_hot,ff_hot`):

| corner | one level, driver f5502c9 | zero level, driver f5502c9 | one level, driver 0dffe33 | zero level, driver 0dffe33 |
|---|---|---|---|---|
| tt | 50.6 uA | 48.6 uA | 62.8 uA | 48.2 uA |
| ss_cold | 78.0 uA | 63.1 uA | 83.4 uA | 58.6 uA |
| ss_hot | 96.7 uA | 67.2 uA | 97.1 uA | 57.6 uA |
| ff_hot | 44.5 uA | 26.5 uA | 49.9 uA | 32.3 uA |

At ss_hot, with the earlier 0.25 pF of bias decoupling and the driver of f5502c9, vddh alone moves the levels 96 uA and vdda alone 26 uA, and without ripple they move 9.6 uA at tt from the pattern itself. The one level is the PMOS source's current, so what is left is the source's own supply rejection, which is least at vddh 3.135 V.
