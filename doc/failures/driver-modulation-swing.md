# Driver: modulation follows the input swing

The first cut's modulation ran from 3.15 mA at ss_hot to 3.46 mA at ff_hot with 800 mVppd at the pins, and to 3.10 mA at sf, 85 C, vdda 1.14 V, vddh 3.465 V. On the driver bench with 500 mVppd at the steering pair the off switch kept 1.8% of the tail at tt, 2.2% at ss_hot and 3.7 to 4.1% at ff_hot, and the tail carried 3.59 mA at ff_hot against 3.28 mA at ss_hot (driver bench, scratch copy with device probes, 2026-12-20, schematic).

## Cause

An off switch that keeps a share e of the tail takes it from both levels, so the modulation is (1 - 2e) of the tail, and e grows fast as the settled swing shrinks. At ff_hot the lv switch threshold is near 0.38 V at 0.13 um and the drain of the off switch sits near 1.1 V, so 280 mV of settled differential leaves the off switch only 60 to 80 mV below its threshold. The lv tail's current also follows its drain, 6% per 150 mV at 0.8 um, and its drain sits 0.25 V higher at ff_hot than at ss_cold, while the diode that sets it sits at its own VGS, which moves the other way.

## Fix

- A cross-coupled lv pair on sp and sn, 1.2 mA from the tail mirror, widens the settled swing at the driver by 60 to 100 mVppd. Its gm stays well below the loads', so it does not latch.
- The steering pair is 180 um at 0.13 um. With the pair, the cross pair and the vcn replica at the cascodes' density, the off share on the driver bench at 500 mVppd is 0.29% at ss_cold, 0.37% at tt, 0.54% at ss_hot and 0.75% at ff_hot.
- The tail is set for the modulation that remains (78 fingers of 9.9 um, 3.09 mA, with the feed-forward's data share on top), which centres it between ss_cold at 400 mVppd and ff_hot at 800 mVppd.

## What we tried

A 2060 um by 2 um hv tail held its current within 2.6% over every corner and both swings, against 11% for the lv tail, and needed no footer. The prbs bench reads the tail's headroom through an lv probe finger of the tail's length, which an hv tail breaks, so the tail stayed lv. A 0.1 V footer as degeneration halved the lv tail's drain dependence but left 35 mV of tail headroom at ss_hot against the 50 mV row, and the footer is now 25 mV. Longer lv tails (2 to 8 um) still moved 2.5 to 5% per 150 mV. Wider steering pairs lower the off share slowly (1.75% at 240 um and 1.4% at 320 um at ff_hot with the whole circuit's settled swing) and enlarge the node under the cascodes.

## Result

Whole circuit, PRBS7, `signoff sim signoff/ricsel.toml prbs --corner CORNER -j 2` on 2026-12-21, schematic. The crossing sf, 85 C, vdda 1.14 V, vddh 3.465 V ran from a hand-made copy of the configuration with that one corner.

| corner | modulation at 400 / 800 mVppd at the pins | off switch share |
|---|---|---|
| tt | 3.324 / 3.362 mA | 0.53 / 0.47% |
| ss_cold | 3.176 / 3.202 mA | 0.45 / 0.45% |
| ss_hot | 3.193 / 3.227 mA | 0.63 / 0.57% |
| ff_hot | 3.305 / 3.425 mA | 2.15 / 0.98% |
| sf crossing | 3.250 / 3.300 mA | 0.80 / 0.59% |

Every value lies within 3.135 to 3.465 mA. The least tail headroom is 66 mV at ss_hot.

## What is still open

The off switch keeps more than 0.5% of the tail at the smallest swing: 2.15% at ff_hot in the whole circuit, where the settled differential at the driver is about 560 mVppd, and 0.84% on the driver bench at 500 mVppd. The lv tail follows its drain by more than 3% over 0.12 to 0.6 V. Both need either a larger settled swing from the pre-amplifier at ff_hot or an hv tail, which the prbs bench's tail probe would have to follow.
