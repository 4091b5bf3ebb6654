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

All figures come from one run of `make crossings JOBS=3` on 2026-12-21 at commit 20b9d3b, with the driver simulated
from its drawn layout, extracted for capacitance only, and the input buffer, pre-amplifier, rail and bias as
schematics with the kit's junction areas and estimated wire loads.

Blocks (railloop, anode, wakeup, sleep and preamp):

| crossing | rail phase margin | anode | wake, data high | rail start-up, data low | sleep | load rise, balanced | load rise, top | pre-amplifier bandwidth |
|---|---|---|---|---|---|---|---|---|
| ss_cold_fast_passives | 68.3 deg | 1.118 pF | 73.0 ns | 80.4 ns | 0.004 uA | 4.58 dB | 0.82 dB | 4.49 GHz |
| ss_hot_fast_passives | 71.9 deg | 1.142 pF | 72.5 ns | 81.4 ns | 0.005 uA | 2.75 dB | 0.51 dB | 3.43 GHz |
| ff_hot_low_supplies | 70.9 deg | 1.131 pF | 58.9 ns | 64.2 ns | 0.020 uA | 3.02 dB | 0.84 dB | 4.06 GHz |
| ff_hot_slow_passives | 71.6 deg | 1.083 pF | 28.1 ns | 54.5 ns | 0.025 uA | 3.72 dB | 1.01 dB | 4.27 GHz |
| sf_hot_vdda_low_vddh_high | 72.7 deg | 1.083 pF | 67.6 ns | 77.6 ns | 0.009 uA | 2.88 dB | 0.45 dB | 3.67 GHz |
| sf_hot_vdda_high_vddh_low | 71.1 deg | 1.146 pF | 54.5 ns | 65.3 ns | 0.009 uA | 3.43 dB | 0.83 dB | 3.76 GHz |
| fs_hot_vdda_low_vddh_high | 73.0 deg | 1.089 pF | 56.4 ns | 64.0 ns | 0.010 uA | 3.03 dB | 0.61 dB | 3.97 GHz |
| fs_hot_vdda_high_vddh_low | 71.5 deg | 1.161 pF | 51.9 ns | 59.7 ns | 0.012 uA | 3.60 dB | 1.08 dB | 4.09 GHz |
| sf_cold_vdda_low_vddh_high | 68.5 deg | 1.075 pF | 55.5 ns | 64.7 ns | 0.005 uA | 4.72 dB | 0.56 dB | 4.77 GHz |

The replica tracks the pre-amplifier's common mode within 0.004 mV at every crossing.

The whole circuit (prbs), with 400 / 800 mVppd at the pins:

| crossing | pattern errors | modulation | mean | rise | fall | duty-cycle distortion | off switch | tail node, least | sp/sn swing | power |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_fast_passives | 0 / 0 | 3.073 / 3.103 mA | 2.975 / 2.963 mA | 93.6 / 93.2 ps | 66.2 / 66.8 ps | -24.3 / -25.1 ps | 0.43 / 0.42% | 255 / 265 mV | 713 / 776 mVppd | 32.2 / 32.3 mW |
| ss_hot_fast_passives | 0 / 0 | 3.073 / 3.127 mA | 2.901 / 2.889 mA | 105.7 / 102.0 ps | 78.6 / 74.5 ps | -24.0 / -26.0 ps | 0.92 / 0.64% | 286 / 294 mV | 627 / 728 mVppd | 32.2 / 32.3 mW |
| ff_hot_low_supplies | 0 / 0 | 3.185 / 3.296 mA | 2.947 / 2.936 mA | 104.2 / 99.8 ps | 80.8 / 75.6 ps | -19.4 / -21.8 ps | 1.98 / 0.94% | 375 / 382 mV | 567 / 668 mVppd | 33.7 / 33.8 mW |
| ff_hot_slow_passives | 0 / 0 | 3.489 / 3.545 mA | 3.002 / 2.991 mA | 97.4 / 95.1 ps | 73.3 / 70.7 ps | -21.3 / -22.8 ps | 0.95 / 0.68% | 465 / 473 mV | 694 / 786 mVppd | 38.2 / 38.3 mW |
| sf_hot_vdda_low_vddh_high | 0 / 0 | 3.231 / 3.280 mA | 2.993 / 2.981 mA | 100.8 / 97.8 ps | 75.0 / 71.4 ps | -24.0 / -25.5 ps | 0.85 / 0.65% | 318 / 326 mV | 670 / 766 mVppd | 35.5 / 35.6 mW |
| sf_hot_vdda_high_vddh_low | 0 / 0 | 3.261 / 3.308 mA | 2.958 / 2.947 mA | 102.2 / 99.6 ps | 75.9 / 72.7 ps | -23.7 / -25.2 ps | 0.81 / 0.63% | 389 / 399 mV | 693 / 792 mVppd | 34.4 / 34.5 mW |
| fs_hot_vdda_low_vddh_high | 0 / 0 | 3.296 / 3.362 mA | 2.984 / 2.972 mA | 100.8 / 97.5 ps | 75.7 / 72.2 ps | -21.7 / -23.5 ps | 1.12 / 0.72% | 361 / 369 mV | 641 / 737 mVppd | 36.1 / 36.2 mW |
| fs_hot_vdda_high_vddh_low | 0 / 0 | 3.307 / 3.374 mA | 2.923 / 2.912 mA | 102.5 / 99.2 ps | 77.9 / 74.1 ps | -21.4 / -23.2 ps | 1.12 / 0.71% | 431 / 440 mV | 654 / 753 mVppd | 34.9 / 35.0 mW |
| sf_cold_vdda_low_vddh_high | 0 / 0 | 3.220 / 3.250 mA | 3.021 / 3.010 mA | 90.9 / 90.5 ps | 64.6 / 64.9 ps | -24.3 / -25.3 ps | 0.46 / 0.44% | 287 / 296 mV | 759 / 820 mVppd | 35.3 / 35.4 mW |

Every row of the specification is met at every crossing: no pattern error, modulation 3.073 to 3.545 mA, mean 2.889
to 3.021 mA, rise at most 105.7 ps and fall at most 80.8 ps, wake-up at most 73.0 ns with data high and 81.4 ns with
data low, sleep at most 0.025 uA, phase margin at least 68.3 degrees. The rows of the project's own are met too,
except those that stand open at the sign-off corners (duty-cycle distortion, load headroom) and the modulation within
5% (below). The pre-amplifier's loads still rise with frequency at the top of the swing everywhere, by 0.45 dB at least
(sf_hot_vdda_low_vddh_high), and the modulation tail keeps 68.6 mV of VDS less Vdsat at least (ss_hot_fast_passives,
400 mVppd).

## Misses

- Modulation leaves the 5% window at three crossings: 3.073 mA at ss_cold_fast_passives and ss_hot_fast_passives
  (400 mVppd), 3.103 and 3.127 mA there at 800 mVppd, and 3.489 and 3.545 mA at ff_hot_slow_passives. It stays inside
  the specification's 10%. Divided by one less twice the off switch's share, the modulation follows the least tail
  node voltage over all eighteen runs at 5.5% per 100 mV, with 51 uA of scatter about that line, and the tail node
  runs from 255 mV (ss_cold_fast_passives) to 473 mV (ff_hot_slow_passives). The spread is therefore the lv tail's
  slope with its drain (the budget item tail_flatness in signoff/pending), with the off switch's share at the smaller
  swings on top (up to 1.98% at ff_hot_low_supplies, off_switch_share). The case stands in signoff/pending as
  crossing_modulation.
- The duty-cycle distortion is -19.4 to -26.0 ps against 10 ps, and the pre-amplifier loads' VDS less Vdsat is -138
  to -247 mV, as at the sign-off corners. Both rows stand in signoff/pending.

The ripple bench is not among the shortest benches, but we ran it once at the crossings on the same circuit
(`signoff sim crossings/ricsel_crossings.toml ripple --corner` with all nine crossings, `-j 3`, 2026-12-21, commit
20b9d3b, driver extracted). The settled levels moved, peak to peak:

| crossing | one level | zero level |
|---|---|---|
| ss_cold_fast_passives | 90.8 uA | 35.8 uA |
| ss_hot_fast_passives | 93.6 uA | 32.2 uA |
| ff_hot_low_supplies | 95.9 uA | 27.1 uA |
| ff_hot_slow_passives | 81.0 uA | 44.4 uA |
| sf_hot_vdda_low_vddh_high | 69.8 uA | 38.8 uA |
| sf_hot_vdda_high_vddh_low | 103.8 uA | 36.5 uA |
| fs_hot_vdda_low_vddh_high | 70.8 uA | 34.3 uA |
| fs_hot_vdda_high_vddh_low | 106.0 uA | 34.9 uA |
| sf_cold_vdda_low_vddh_high | 78.3 uA | 38.1 uA |

The one level misses the 100 uA of the row supply_ripple at sf_hot_vdda_high_vddh_low (103.8 uA) and
fs_hot_vdda_high_vddh_low (106.0 uA), both at vddh 3.135 V, as at ss_cold and ss_hot. The row stands in
signoff/pending with its cause and attempts.
