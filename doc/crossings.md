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

All figures come from one run of `make crossings JOBS=2` on 2026-12-21, on the schematic netlists with the kit's junction areas and estimated wire loads, at branch commit 16314da, whose driver is that of the driver branch's commit 2afffae. Nothing is drawn or extracted.

Blocks (railloop, anode, wakeup, sleep and preamp):

| crossing | rail phase margin | anode | wake, data high | rail start-up, data low | sleep | load rise, balanced | load rise, top | pre-amplifier bandwidth |
|---|---|---|---|---|---|---|---|---|
| ss_cold_fast_passives | 68.3 deg | 1.190 pF | 52.9 ns | not measured | 0.001 uA | 4.58 dB | 0.82 dB | 4.66 GHz |
| ss_hot_fast_passives | 71.9 deg | 1.216 pF | 54.5 ns | 69.0 ns | 0.002 uA | 2.75 dB | 0.51 dB | 3.70 GHz |
| ff_hot_low_supplies | 70.9 deg | 1.209 pF | 46.6 ns | 49.8 ns | 0.017 uA | 3.02 dB | 0.84 dB | 4.24 GHz |
| ff_hot_slow_passives | 71.6 deg | 1.143 pF | 45.6 ns | 53.2 ns | 0.022 uA | 3.72 dB | 1.01 dB | 4.43 GHz |
| sf_hot_vdda_low_vddh_high | 72.7 deg | 1.142 pF | 45.6 ns | not measured | 0.006 uA | 2.88 dB | 0.45 dB | 3.92 GHz |
| sf_hot_vdda_high_vddh_low | 71.1 deg | 1.226 pF | 42.2 ns | 53.0 ns | 0.006 uA | 3.43 dB | 0.83 dB | 4.00 GHz |
| fs_hot_vdda_low_vddh_high | 73.0 deg | 1.146 pF | 46.4 ns | 48.8 ns | 0.007 uA | 3.03 dB | 0.61 dB | 4.18 GHz |
| fs_hot_vdda_high_vddh_low | 71.5 deg | 1.241 pF | 42.8 ns | 48.4 ns | 0.009 uA | 3.60 dB | 1.08 dB | 4.28 GHz |
| sf_cold_vdda_low_vddh_high | 68.5 deg | 1.134 pF | 31.6 ns | not measured | 0.001 uA | 4.72 dB | 0.56 dB | 4.92 GHz |

The replica tracks the pre-amplifier's common mode within 0.004 mV at every crossing.

The whole circuit (prbs), with 400 / 800 mVppd at the pins:

| crossing | pattern errors | modulation | mean | rise | fall | duty-cycle distortion | off switch | sp/sn swing | power |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_fast_passives | 0 / 0 | 3.084 / 3.114 mA | 3.041 / 3.030 mA | 90.0 / 89.4 ps | 66.1 / 66.2 ps | -18.9 / -19.7 ps | 0.41 / 0.39% | 716 / 779 mVppd | 32.3 / 32.4 mW |
| ss_hot_fast_passives | 0 / 0 | 3.094 / 3.150 mA | 2.963 / 2.951 mA | 102.4 / 98.7 ps | 78.3 / 74.2 ps | -19.0 / -20.3 ps | 0.88 / 0.59% | 628 / 726 mVppd | 32.3 / 32.4 mW |
| ff_hot_low_supplies | 0 / 0 | 3.199 / 3.311 mA | 3.016 / 3.005 mA | 101.3 / 97.0 ps | 80.9 / 76.6 ps | -15.3 / -17.2 ps | 1.97 / 0.92% | 568 / 667 mVppd | 33.8 / 33.9 mW |
| ff_hot_slow_passives | 0 / 0 | 3.520 / 3.578 mA | 3.074 / 3.064 mA | 93.7 / 91.4 ps | 72.1 / 70.1 ps | -16.4 / -17.8 ps | 0.89 / 0.62% | 694 / 785 mVppd | 38.3 / 38.4 mW |
| sf_hot_vdda_low_vddh_high | 0 / 0 | 3.260 / 3.311 mA | 3.066 / 3.054 mA | 96.4 / 93.6 ps | 73.3 / 70.2 ps | -18.6 / -19.7 ps | 0.80 / 0.59% | 671 / 765 mVppd | 35.6 / 35.7 mW |
| sf_hot_vdda_high_vddh_low | 0 / 0 | 3.287 / 3.336 mA | 3.027 / 3.015 mA | 99.0 / 96.4 ps | 76.1 / 73.6 ps | -18.6 / -19.6 ps | 0.76 / 0.57% | 693 / 791 mVppd | 34.6 / 34.6 mW |
| fs_hot_vdda_low_vddh_high | 0 / 0 | 3.323 / 3.392 mA | 3.058 / 3.047 mA | 96.5 / 93.4 ps | 74.6 / 71.1 ps | -16.9 / -18.4 ps | 1.08 / 0.67% | 641 / 735 mVppd | 36.2 / 36.3 mW |
| fs_hot_vdda_high_vddh_low | 0 / 0 | 3.330 / 3.399 mA | 2.992 / 2.981 mA | 100.1 / 96.8 ps | 78.4 / 75.7 ps | -16.8 / -18.3 ps | 1.08 / 0.66% | 654 / 753 mVppd | 35.0 / 35.1 mW |
| sf_cold_vdda_low_vddh_high | 0 / 0 | 3.237 / 3.267 mA | 3.097 / 3.086 mA | 86.6 / 86.1 ps | 63.6 / 63.8 ps | -18.5 / -19.3 ps | 0.42 / 0.41% | 762 / 823 mVppd | 35.5 / 35.6 mW |

Every row of the specification that these benches carry is met at every crossing, except that the rail start-up is not measured at three of them (below). The pre-amplifier's loads still rise with frequency at the top of the swing everywhere, by 0.45 dB at least (sf_hot_vdda_low_vddh_high), and the modulation tail keeps 52.8 mV of VDS less Vdsat at least (ss_hot_fast_passives, 400 mVppd).

## Misses

- Rail start-up (data low) is not measured at ss_cold_fast_passives, sf_hot_vdda_low_vddh_high and sf_cold_vdda_low_vddh_high, because the VCSEL current settles at 1.529, 1.490 and 1.529 mA with data held low, outside 10% of the 1.35 mA zero level. Elsewhere the zero level is 1.371 to 1.449 mA. With data held high the current settles at 4.42 to 4.71 mA. The static zero level is the source's 4.65 mA less the 3.1 mA tail, which the feed-forward tops up only at the edges, so this sits in the driver, outside this branch's files. In the wakeup runs that we probed (ss_hot and ss_hot_fast_passives, earlier drivers) the bias tree, the modulation reference and vrail had settled about 80 ns after release.
- The pre-amplifier loads' VDS less Vdsat is -143 to -251 mV, as at the sign-off corners; the row stands pending and the rise of the loads' impedance is what they keep.
- The architecture's budgets are missed in places where no row of this branch holds them, all in the driver: the off switch keeps up to 1.97% of the tail (ff_hot_low_supplies, 400 mVppd) against 0.5%, modulation runs from 3.084 to 3.578 mA against 3.135 to 3.465 mA, rise exceeds fall by 20 to 25 ps against 15 ps, and the duty-cycle distortion is -15 to -20 ps against 10 ps.
- The prbs bench's tail probe is one 26 um finger, while this driver's tail fingers are 9.9 um wide, so the tail headroom is read close but not exactly, and the probe's own test fails on this driver.

Earlier drivers of the driver branch ran the same crossings on 2026-12-20 and 2026-12-21. With commit f5502c9 the rail start-up took 204.3 ns at ss_hot_fast_passives and wake-up with data high 151.9 ns at ss_cold_fast_passives, and with commit 0dffe33 the rail start-up was 161 to 199 ns or not measured, while the same bias and rail with the first driver (commit 265249d) woke in 45.8 to 58.8 ns (data high) and 64.6 to 65.1 ns (data low) at those crossings. Those misses came from the driver's source gate settling slowly after release, and the driver of 2afffae wakes in 31.6 to 54.5 ns.

The ripple bench is not among the shortest benches, but we ran it once at the crossings on the same circuit (`signoff sim crossings/ricsel_crossings.toml ripple --corner ...` with every crossing, 2026-12-21, schematic). The settled levels moved, peak to peak, the larger of the two levels, on the driver of 2afffae and, for comparison, on that of 0dffe33:

| crossing | driver 2afffae | driver 0dffe33 |
|---|---|---|
| ss_cold_fast_passives | 128.8 uA | 74.5 uA |
| ss_hot_fast_passives | 143.3 uA | 81.9 uA |
| ff_hot_low_supplies | 118.9 uA | 75.4 uA |
| ff_hot_slow_passives | 131.0 uA | 67.4 uA |
| sf_hot_vdda_low_vddh_high | 127.7 uA | 61.8 uA |
| sf_hot_vdda_high_vddh_low | 133.6 uA | 84.1 uA |
| fs_hot_vdda_low_vddh_high | 114.6 uA | 60.0 uA |
| fs_hot_vdda_high_vddh_low | 134.7 uA | 83.9 uA |
| sf_cold_vdda_low_vddh_high | 112.8 uA | 60.2 uA |

The driver of 2afffae misses the 100 uA of the row supply_ripple at every crossing, and at tt, ss_cold and ss_hot too (the note "VCSEL levels follow vddh ripple" has the cause).

## The final driver at the crossings that missed

The driver was changed once more after these runs (tail 80 fingers, source 80 fingers, the feed-forward fingers' bias
decoupled to vddh with 3.7 pF). We ran the wakeup and ripple benches again at the crossings where the rail start-up
was not measured and at the one with the most ripple, on the schematic, on 2026-12-21
(`signoff sim crossings/ricsel_crossings.toml wakeup ripple --corner ss_cold_fast_passives,sf_hot_vdda_low_vddh_high,sf_cold_vdda_low_vddh_high,ss_hot_fast_passives -j 3`).
The other benches and crossings were not run again on this driver.

| crossing | wake, data high | rail start-up, data low | zero level held | level movement under ripple |
|---|---|---|---|---|
| ss_cold_fast_passives | 70.7 ns | 77.7 ns | 1.435 mA | 90.1 uA |
| sf_hot_vdda_low_vddh_high | 65.9 ns | 75.9 ns | 1.392 mA | 76.0 uA |
| sf_cold_vdda_low_vddh_high | 53.7 ns | 63.1 ns | 1.432 mA | 72.7 uA |
| ss_hot_fast_passives | 70.9 ns | 79.6 ns | 1.355 mA | 96.5 uA |

The rail start-up is now measured and within 200 ns at all four, and the levels move less than 100 uA there.

We also ran prbs with the final driver drawn and extracted at the crossings, on 2026-12-21
(`signoff sim crossings/ricsel_crossings.toml prbs --corner <all nine> --at swing=0.2,0.4 -j 8`). Eight crossings
finished; the run was stopped before sf_cold_vdda_low_vddh_high finished, so that one was not run on this driver. With 400 / 800 mVppd at the pins:

| crossing | pattern errors | modulation | mean | rise | fall | duty-cycle distortion | off switch |
|---|---|---|---|---|---|---|---|
| ff_hot_low_supplies | 0 / 0 | 3.188 / 3.298 mA | 2.946 / 2.935 mA | 104.5 / 99.8 ps | 80.6 / 75.8 ps | -19.4 / -21.7 ps | 2.00 / 0.96% |
| ff_hot_slow_passives | 0 / 0 | 3.491 / 3.547 mA | 3.001 / 2.991 mA | 97.2 / 95.2 ps | 73.1 / 70.7 ps | -21.2 / -22.8 ps | 0.95 / 0.69% |
| fs_hot_vdda_high_vddh_low | 0 / 0 | 3.309 / 3.376 mA | 2.923 / 2.911 mA | 102.8 / 99.3 ps | 77.8 / 74.5 ps | -21.3 / -23.1 ps | 1.13 / 0.72% |
| fs_hot_vdda_low_vddh_high | 0 / 0 | 3.298 / 3.365 mA | 2.983 / 2.972 mA | 100.9 / 97.6 ps | 76.0 / 72.4 ps | -21.6 / -23.4 ps | 1.13 / 0.73% |
| sf_hot_vdda_high_vddh_low | 0 / 0 | 3.263 / 3.311 mA | 2.958 / 2.946 mA | 102.3 / 99.7 ps | 75.8 / 73.0 ps | -23.7 / -25.2 ps | 0.83 / 0.64% |
| sf_hot_vdda_low_vddh_high | 0 / 0 | 3.233 / 3.282 mA | 2.992 / 2.980 mA | 100.9 / 98.0 ps | 75.1 / 71.4 ps | -23.9 / -25.5 ps | 0.87 / 0.66% |
| ss_cold_fast_passives | 0 / 0 | 3.076 / 3.106 mA | 2.974 / 2.963 mA | 93.9 / 93.2 ps | 66.3 / 66.9 ps | -24.2 / -25.1 ps | 0.44 / 0.43% |
| ss_hot_fast_passives | 0 / 0 | 3.075 / 3.130 mA | 2.900 / 2.888 mA | 105.9 / 102.2 ps | 78.4 / 74.8 ps | -23.9 / -25.9 ps | 0.94 / 0.65% |

Every pattern is error-free and the modulation stays inside the specification's 2.97 to 3.63 mA, but the passives
move it out of the 5% that the plan allows: 3.075 mA with slow transistors and fast passives, and 3.547 mA with fast
transistors and slow passives. No resistor sits in the tail's mirror, so we suspect the feed-forward, whose 1.3 kohm
rppd return sets how much of its edge current still flows at a settled level. That is not yet shown, and the case
stands in signoff/pending.

