# VCSEL levels follow vddh ripple

The ripple bench (PRBS7, 50 mV of sine ripple at 37 MHz on vddh and 30 mV at 23 MHz on vdda) moved the settled levels of the VCSEL current 355 uA peak to peak at tt and 350 uA at ss_hot on the first driver, against 100 uA.

## Cause

The driver's source cascode gate vcp was decoupled to vss with 6 pF, so the source's VDS, at the edge of triode, followed vddh one to one. The bias tree's PMOS gates have no decoupling of their own and carry their devices' gate capacitance to vddh, so they follow vddh already, and decoupling them changed nothing that the bench can see: with vddh ripple alone at ss_hot the levels moved 96.4 uA without it and 96.1 uA with it.

## Fix

The driver of commit f5502c9 decouples vcp and the source gate to vddh, and so do those of commits 0dffe33 and 2afffae. The bias tree's mirror gate and cascode gate and the rail amplifier's PMOS bias gate are decoupled to vddh with 0.1 pF each, so no PMOS gate on vddh leans on vss (the note "Bias decoupling to vddh slowed the rail start" has their size). The ripple bench gives, on the schematic on 2026-12-20 (driver f5502c9) and 2026-12-21 (drivers 0dffe33 and 2afffae) (`signoff sim signoff/ricsel.toml ripple --corner tt,ss_cold,ss_hot,ff_hot`):

| corner | f5502c9, one / zero | 0dffe33, one / zero | 2afffae, one / zero |
|---|---|---|---|
| tt | 50.6 / 48.6 uA | 62.8 / 48.2 uA | 111.3 / 113.6 uA |
| ss_cold | 78.0 / 63.1 uA | 83.4 / 58.6 uA | 145.1 / 106.9 uA |
| ss_hot | 96.7 / 67.2 uA | 97.1 / 57.6 uA | 161.3 / 107.7 uA |
| ff_hot | 44.5 / 26.5 uA | 49.9 / 32.3 uA | 93.0 / 99.6 uA |

At ss_hot, with the earlier 0.25 pF of bias decoupling and the driver of f5502c9, vddh alone moves the levels 96 uA and vdda alone 26 uA, and without ripple they move 9.6 uA at tt from the pattern itself. The one level is the PMOS source's current, so what is left is the source's own supply rejection, which is least at vddh 3.135 V.

## Open

The driver of commit 2afffae missed the row again, by up to 161 uA at ss_hot. At tt vddh alone moves its levels 108.7 uA and vdda alone 88.7 uA. Its feed-forward bias ff_bias, a PMOS gate on vddh, is now a diode fed from an lv sink under a shield whose gate is vdda, and no longer carries 3.7 pF to vddh. A trial with that 3.7 pF put back from ff_bias to vddh gave 71.9 uA at tt. The final driver carries that 3.7 pF (commit f05b819). On the schematic on 2026-12-21
(`signoff sim signoff/ricsel.toml ripple --corner tt,ss_cold,ss_hot,ff_hot`) the levels move 71.4 uA at tt,
98.1 uA at ss_cold, 105.7 uA at ss_hot and 59.0 uA at ff_hot, the one level each time. ss_hot still misses the
100 uA, and the row stands pending with its three attempts. The one level is the source's current at vddh 3.135 V,
where its VDS at the edge of triode leaves it the least rejection. vdda ripple also reaches the levels more than
with the first driver (88.7 against 26 uA alone, driver 2afffae at tt and f5502c9 at ss_hot), and where in the driver
it enters has not been traced.

We split the final driver's ss_hot figure by supply, with the run of `make test` at commit d0973ac (driver
extracted) rerun with one sine source made constant at a time. vddh ripple alone moves the one level 103.6 uA and
the zero level 72.7 uA, vdda ripple alone 59.0 and 68.1 uA, and both together 105.9 and 42.5 uA. The miss is
therefore vddh reaching the one level. With the source's gate and vcp both following vddh, what is left is the
output resistance of the source and its cascode at the one level, about 500 ohm from 100 uA for 50 mV, which says
that the cascode too runs near triode with 0.70 V for both devices at vddh 3.135 V. A wider cascode, with its drain
counted against the anode's 1.70 pF, is the next thing to try; it was not tried, since the driver is drawn.

## Closed by the settled start

Part of the miss was the bench, not the circuit. The ripple deck released the macro at 2 ns and measured from
132 ns on, while vcp, decoupled with 6 pF, was still rising by some millivolts (1.720 V at 150 ns, 1.751 V at 300 ns
and 1.758 V at the operating point, tt). With the source at the edge of triode each millivolt of vcp moves the one
level by about 0.3%, so the drift added to the one level's movement. Since commit bc3d090 the pattern benches start
awake from nodesets of the settled macro (the note "Whole-circuit operating point fails with pd low"), and the same driver,
extracted, gives (`signoff sim signoff/ricsel.toml ripple --corner tt,ss_cold,ss_hot,ff_hot`, one and zero level):

| corner | one level | zero level | ripple_ua |
|---|---|---|---|
| tt | 62.4 uA | 73.5 uA | 73.5 uA |
| ss_cold | 87.9 uA | 65.8 uA | 87.9 uA |
| ss_hot | 90.0 uA | 69.2 uA | 90.0 uA |
| ff_hot | 57.2 uA | 54.5 uA | 57.2 uA |

The row is met at every corner and left the pending list. The ripple now also meets the bits at another phase, since
the pattern starts 1 ns after the sine sources instead of 122 ns, so part of the change may be that phase; the
bench holds one phase only.
