# Crossings

The four sign-off corners put process, supplies and temperature at matched extremes. We also run each block's shortest bench once, outside CI, at the crossings of the specification's ranges that those corners leave out: slow transistors against fast passives, fast transistors hot at the low supplies, fast transistors against slow passives, and the skewed processes with one supply low and the other high. Slow and cold at the low supplies is the sign-off corner ss_cold.

The configuration crossings/ricsel_crossings.toml holds the crossings and includes the sign-off configuration, so the benches and rows are the same. `make crossings` runs them all and writes every figure to doc/crossings (blocks.txt and prbs.txt, with the rows' values in blocks.csv and prbs.csv). One bench at one crossing runs with, for example, `signoff sim crossings/ricsel_crossings.toml wakeup --corner ss_hot_fast_passives`.

| crossing | process | temperature | vdda | vddh | resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_fast_passives | ss | -20 C | 1.14 V | 3.135 V | bcs |
| ss_hot_fast_passives | ss | 85 C | 1.14 V | 3.135 V | bcs |
| ff_hot_low_supplies | ff | 85 C | 1.14 V | 3.135 V | bcs |
| ff_hot_slow_passives | ff | 85 C | 1.26 V | 3.465 V | wcs |
| sf_hot_vdda_low_vddh_high | sf | 85 C | 1.14 V | 3.465 V | typical |
| sf_hot_vdda_high_vddh_low | sf | 85 C | 1.26 V | 3.135 V | typical |
| fs_hot_vdda_low_vddh_high | fs | 85 C | 1.14 V | 3.465 V | typical |
| fs_hot_vdda_high_vddh_low | fs | 85 C | 1.26 V | 3.135 V | typical |
| sf_cold_vdda_low_vddh_high | sf | -20 C | 1.14 V | 3.465 V | typical |

The bipolar corner follows the transistors'.

## Results

All figures come from one run of `make crossings JOBS=2` on 2026-12-21, on the schematic netlists with the kit's junction areas and estimated wire loads, at branch commit 5a9546e, whose driver is that of the driver branch's commit 0dffe33. Nothing is drawn or extracted.

Blocks (railloop, anode, wakeup, sleep and preamp):

| crossing | rail phase margin | anode | wake, data high | rail start-up, data low | sleep | load rise, balanced | load rise, top | pre-amplifier bandwidth |
|---|---|---|---|---|---|---|---|---|
| ss_cold_fast_passives | 68.3 deg | 1.185 pF | 109.8 ns | not measured | 0.001 uA | 4.58 dB | 0.82 dB | 4.63 GHz |
| ss_hot_fast_passives | 71.9 deg | 1.209 pF | 122.2 ns | not measured | 0.002 uA | 2.74 dB | 0.51 dB | 3.69 GHz |
| ff_hot_low_supplies | 70.9 deg | 1.200 pF | 114.8 ns | 161.1 ns | 0.016 uA | 3.02 dB | 0.84 dB | 4.24 GHz |
| ff_hot_slow_passives | 71.6 deg | 1.137 pF | 128.1 ns | 199.3 ns | 0.021 uA | 3.71 dB | 1.00 dB | 4.43 GHz |
| sf_hot_vdda_low_vddh_high | 72.7 deg | 1.138 pF | 132.7 ns | not measured | 0.006 uA | 2.88 dB | 0.45 dB | 3.91 GHz |
| sf_hot_vdda_high_vddh_low | 71.1 deg | 1.214 pF | 121.3 ns | 171.4 ns | 0.006 uA | 3.43 dB | 0.83 dB | 3.99 GHz |
| fs_hot_vdda_low_vddh_high | 73.0 deg | 1.142 pF | 134.2 ns | 194.8 ns | 0.007 uA | 3.03 dB | 0.60 dB | 4.17 GHz |
| fs_hot_vdda_high_vddh_low | 71.5 deg | 1.226 pF | 124.1 ns | 169.6 ns | 0.009 uA | 3.59 dB | 1.08 dB | 4.28 GHz |
| sf_cold_vdda_low_vddh_high | 68.5 deg | 1.131 pF | 121.4 ns | 178.4 ns | 0.001 uA | 4.72 dB | 0.56 dB | 4.89 GHz |

The replica tracks the pre-amplifier's common mode within 0.004 mV at every crossing.

The whole circuit (prbs), with 400 / 800 mVppd at the pins:

| crossing | pattern errors | modulation | mean | rise | fall | duty-cycle distortion | off switch | sp/sn swing | power |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_fast_passives | 0 / 0 | 3.134 / 3.160 mA | 3.117 / 3.107 mA | 84.3 / 83.6 ps | 63.6 / 63.2 ps | -19.1 / -19.8 ps | 0.39 / 0.38% | 718 / 781 mVppd | 32.3 / 32.4 mW |
| ss_hot_fast_passives | 0 / 0 | 3.115 / 3.168 mA | 3.112 / 3.101 mA | 95.7 / 91.8 ps | 75.1 / 70.9 ps | -19.5 / -20.7 ps | 0.88 / 0.59% | 629 / 727 mVppd | 32.5 / 32.6 mW |
| ff_hot_low_supplies | 0 / 0 | 3.196 / 3.305 mA | 3.003 / 2.993 mA | 97.5 / 92.6 ps | 77.9 / 73.7 ps | -15.9 / -17.8 ps | 1.97 / 0.91% | 567 / 666 mVppd | 33.3 / 33.4 mW |
| ff_hot_slow_passives | 0 / 0 | 3.484 / 3.537 mA | 2.944 / 2.935 mA | 89.9 / 87.3 ps | 70.0 / 67.7 ps | -17.4 / -18.7 ps | 0.92 / 0.65% | 693 / 784 mVppd | 37.3 / 37.3 mW |
| sf_hot_vdda_low_vddh_high | 0 / 0 | 3.273 / 3.319 mA | 3.063 / 3.052 mA | 91.2 / 88.1 ps | 70.6 / 67.4 ps | -19.6 / -20.6 ps | 0.82 / 0.61% | 671 / 765 mVppd | 35.2 / 35.3 mW |
| sf_hot_vdda_high_vddh_low | 0 / 0 | 3.283 / 3.327 mA | 2.998 / 2.988 mA | 93.7 / 90.9 ps | 73.0 / 70.0 ps | -19.2 / -20.3 ps | 0.78 / 0.58% | 693 / 791 mVppd | 34.0 / 34.1 mW |
| fs_hot_vdda_low_vddh_high | 0 / 0 | 3.317 / 3.381 mA | 3.005 / 2.995 mA | 92.3 / 88.8 ps | 72.2 / 68.5 ps | -17.9 / -19.3 ps | 1.10 / 0.68% | 640 / 735 mVppd | 35.6 / 35.7 mW |
| fs_hot_vdda_high_vddh_low | 0 / 0 | 3.312 / 3.376 mA | 2.947 / 2.937 mA | 95.1 / 91.6 ps | 74.9 / 72.0 ps | -17.3 / -18.8 ps | 1.10 / 0.67% | 654 / 752 mVppd | 34.4 / 34.4 mW |
| sf_cold_vdda_low_vddh_high | 0 / 0 | 3.273 / 3.299 mA | 3.050 / 3.041 mA | 82.2 / 81.6 ps | 61.5 / 61.5 ps | -19.4 / -20.1 ps | 0.42 / 0.41% | 763 / 824 mVppd | 35.0 / 35.1 mW |

Every row of the specification that these benches carry is met at every crossing except the rail start-up. The pre-amplifier's loads still rise with frequency at the top of the swing everywhere, by 0.45 dB at least (sf_hot_vdda_low_vddh_high).

## Misses

- Rail start-up (data low) is not measured at ss_cold_fast_passives, ss_hot_fast_passives and sf_hot_vdda_low_vddh_high, because the VCSEL current settles at 1.556, 1.561 and 1.493 mA, outside 10% of the 1.35 mA zero level. Elsewhere it takes 161 to 199 ns, and wake-up with data high takes 110 to 134 ns, against 200 ns. The slow part is the driver. In a wakeup run at ss_hot the bias tree's gates, the modulation reference and vrail have settled 80 ns after release, while the driver's source gate creeps from 1.15 to 1.28 V of VSG between 80 and 250 ns and the data-low current with it. The first bias and rail (commit 265249d) under the same driver give the same times (144.9 and 193.2 ns at ss_hot, against 144.9 and 193.6 ns). With the first driver and this branch's bias and rail, ss_hot_fast_passives woke in 58.8 ns (data high) and 65.1 ns (data low), and ss_cold_fast_passives in 45.8 and 64.6 ns. The driver is outside this branch's files, so the case is listed here and not mended.
- The modulation tail keeps 22.6 mV (400 mVppd) and 30.9 mV (800 mVppd) of VDS less Vdsat at ss_hot_fast_passives, under the 50 mV of the row tail_headroom. It reads through the prbs bench's tail probe, whose finger is 26 um against the driver's 10 um fingers (the probe's own test fails on this driver), so the figure is close but not exact.
- The pre-amplifier loads' VDS less Vdsat is -143 to -252 mV, as at the sign-off corners; the row stands pending and the rise of the loads' impedance is what they keep.
- The architecture's budgets are missed in places where no row holds them: the off switch keeps up to 1.97% of the tail (ff_hot_low_supplies, 400 mVppd) against 0.5%, modulation runs from 3.115 to 3.537 mA against 3.135 to 3.465 mA, rise exceeds fall by about 20 ps against 15 ps, and the duty-cycle distortion is -16 to -21 ps against 10 ps. All of these sit in the driver.

The ripple bench is not among the shortest benches, but we ran it once at the crossings on the same circuit (`signoff sim crossings/ricsel_crossings.toml ripple --corner ...` with every crossing, 2026-12-21, schematic). The settled levels moved, peak to peak, the larger of the two levels:

| crossing | level movement |
|---|---|
| ss_cold_fast_passives | 74.5 uA |
| ss_hot_fast_passives | 81.9 uA |
| ff_hot_low_supplies | 75.4 uA |
| ff_hot_slow_passives | 67.4 uA |
| sf_hot_vdda_low_vddh_high | 61.8 uA |
| sf_hot_vdda_high_vddh_low | 84.1 uA |
| fs_hot_vdda_low_vddh_high | 60.0 uA |
| fs_hot_vdda_high_vddh_low | 83.9 uA |
| sf_cold_vdda_low_vddh_high | 60.2 uA |

Each is within the 100 uA of the row supply_ripple. The one level moves most, and most at vddh 3.135 V, where the source at the edge of triode rejects vddh least.
