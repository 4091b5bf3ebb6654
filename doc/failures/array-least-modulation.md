# Array: least modulation short of 3.135 mA at ss_hot

The array bench at ss_hot gave 3.087 mA as the least modulation of the four channels against the 3.135 mA of the
row array_modulation_low (clean-clone CI run at commit 4bf60b6, driver extracted). The one channel's prbs bench gave
3.172 mA at ss_hot with 400 mVppd at the pins and 3.415 mA at ff_hot with 800 mVppd, so the array read about 85 uA
below the one channel. For the array to keep the row, the one channel must give about 3.22 mA or more at ss_hot, and
to keep the upper 3.465 mA with the same margin, about 3.44 mA or less at ff_hot with 800 mVppd. That window is
220 uA wide, and the one channel spanned 244 uA.

## Cause

Two things spread the modulation over corners and input swings. The lv tail follows its drain by 6% per 150 mV, and
its drain, the tail node, does not sit where the reference's drain sat. The reference was diode-connected, so its
drain was the gate line, which is highest at ss_hot. The tail node is lowest there, because it is the steering
pair's high input less the switch's VGS. The off switch keeps a larger share of the tail at the smaller swings on top.

Whole circuit, PRBS7, `signoff sim signoff/ricsel.toml prbs --corner ss_hot,ff_hot -j 2 --schematic` at commit
98b48ad:

| corner, swing at the pins | modulation | off switch | tail node, least | gate line, least | modulation / (1 - 2 x off share) |
|---|---|---|---|---|---|
| ss_hot, 400 mVppd | 3.171 mA | 0.67% | 295 mV | 409 mV | 3.213 mA |
| ss_hot, 800 mVppd | 3.204 mA | 0.60% | 303 mV | 408 mV | 3.243 mA |
| ff_hot, 400 mVppd | 3.295 mA | 2.14% | 447 mV | 319 mV | 3.443 mA |
| ff_hot, 800 mVppd | 3.414 mA | 0.96% | 452 mV | 318 mV | 3.481 mA |

The tail node sat about 0.11 V below the gate line at ss_hot and 0.13 V above it at ff_hot, and the tail current
corrected for the off share moved 8% between the two, as the lv tail's slope predicts. The ends of the range are
ss_hot at 400 mVppd and ff_hot at 800 mVppd. A larger settled swing at ff_hot would lower the off share there and
raise ff_hot at 800 mVppd, the upper end, so it does not narrow the range.

A replica of the steering pair between the gate line and the reference's drain would copy the tail node, but at
ff_hot the gate line lies 0.13 V below the tail node, so such a device cannot conduct there. While the tap's 200 uA
enters on the gate line (the prbs bench reads the tail's gate there), the reference's drain can be lowered below the
gate line but not raised above it. The hv tail of 2060 um by 2 um (the note "Driver: modulation follows the input
swing") would add about 4,000 um2 at the tail's finger height, against about 500 um2 left under the 0.02 mm2 of the
architecture's Budgets section, so it was not tried again.

## What we tried

1. More degeneration. Every footer at the tail's density at half its width (the tail's 100 um), about 50 mV
   instead of 25 mV.
2. A shift in the reference's drain. An lv device of 4 um at 0.13 um, gate on vdda, drain on the gate line and source
   on the reference's drain, runs in triode and drops the reference's drain by 124 mV at ss_hot, 54 mV at ff_hot,
   145 mV at ss_cold and 68 mV at tt (the device alone at 200 uA with its source at 0.3 V, a scratch deck). The
   reference's drain then follows the tail node by 70 mV of the 240 mV between ss_hot and ff_hot. The tail stayed
   at 80 fingers.
3. Attempt 2 with the tail at 79 fingers (782.1 um, 3.13 mA) and its footer at 197.5 um, to centre the range, carried
   into the layout, and then with the vcp sink narrowed (below).

One channel, PRBS7, `signoff sim signoff/ricsel.toml prbs --corner ss_hot,ff_hot -j 2`, working copies of commit
98b48ad with each change:

| attempt | netlist | ss_hot, 400 / 800 mVppd | ff_hot, 400 / 800 mVppd | range of the ends | tail headroom, ss_hot |
|---|---|---|---|---|---|
| none | schematic | 3.171 / 3.204 mA | 3.295 / 3.414 mA | 244 uA | 78.7 mV |
| none, CI run at 4bf60b6 | driver extracted | 3.172 mA at 400 mVppd | 3.415 mA at 800 mVppd | 243 uA | 84 mV |
| 1, footers 50 mV | schematic | 3.157 / 3.185 mA | 3.246 / 3.359 mA | 202 uA | 51.4 mV |
| 2, shift, tail 80 fingers | schematic | 3.303 / 3.338 mA | 3.355 / 3.477 mA | 174 uA | 69.9 mV |
| 3, shift, tail 79 fingers | schematic | 3.264 / 3.297 mA | 3.318 / 3.437 mA | 174 uA | 71.1 mV |
| 3, commit 985460a | driver extracted | 3.266 / 3.300 mA | 3.317 / 3.436 mA | 170 uA | 75.7 mV |

Attempt 1 cut the range by 17% but left the tail 51.4 mV of headroom at ss_hot against the 50 mV row, and its 202 uA
leave 18 uA of the 220 uA window. It was not carried further. Attempt 2 cut the range by 29% and raised all of it, so
ff_hot at 800 mVppd came out above 3.44 mA. Attempt 3 centred it.

The first extracted run of attempt 3 missed the supply ripple row at ss_hot (100.85 uA for the one level, `signoff
sim signoff/ricsel.toml wakeup ripple anode --corner ss_hot,ff_hot -j 1`), where commit 98b48ad gives 97.9 uA. The
shift lowers the reference's drain, so the gate line sits about 6 mV higher for the same 200 uA, and the vcp sink,
whose drain sits near 1 V, carried about 10% more: vcp fell 32 mV further below vddh, which moved the source's VDS
and its following of vddh. With vddh's ripple alone the one level moved 97.5 uA against 93.3 uA at commit 98b48ad
(schematic, scratch copies of the ripple deck with vdda held steady), so the vdda on the shift's gate was not the
path. The vcp sink is now 11.96 um instead of 12.5 um, interpolated between scratch runs at 12.5 and 11.4 um to put vcp
back at its level before, and the one level's ripple on the schematic is 94.8 uA against 94.4 uA at commit 98b48ad
(`signoff sim signoff/ricsel.toml ripple --corner ss_hot -j 1 --schematic`).

## Attempt 3 in the layout

The reference's drain leaves the gate line through the shift device (xmodshift), the tail has 79 fingers, and the
vcp sink is 11.96 um. In the layout the shift device stands in the side column with its terminals on their tracks,
and the reference's drain rises on Metal4 beside the steering pair and runs left on Metal5 between the vcn and vcp
plates to a track of its own. The side column grew, so the cell is 194.5 um by 102.1 um, 19,863 um2 against the
0.02 mm2 budget. `signoff run signoff/ricsel_driver.toml -j 1` at commit 985460a passed DRC with no error and LVS
(47 devices and 13 ports), and driver_modulation ran from 3.170 mA (ss_cold) to 3.375 mA.

## Result

One channel at commit 985460a, driver extracted, `signoff sim signoff/ricsel.toml prbs ripple --corner
ss_hot,ff_hot -j 2` and `signoff sim signoff/ricsel.toml prbs --corner tt,ss_cold -j 1`:

| corner | modulation, 400 / 800 mVppd | mean | rise, fall (400 mVppd) | tail headroom | duty-cycle distortion |
|---|---|---|---|---|---|
| tt | 3.361 / 3.399 mA | 2.980 / 2.968 mA | 93.6, 68.3 ps | 171 mV | -22.7 / -23.8 ps |
| ss_cold | 3.314 / 3.341 mA | 2.911 / 2.901 mA | 95.8, 66.8 ps | 107 mV | -26.0 / -26.8 ps |
| ss_hot | 3.266 / 3.300 mA | 2.861 / 2.850 mA | 105.0, 74.6 ps | 75.7 mV | -26.4 / -27.5 ps |
| ff_hot | 3.317 / 3.436 mA | 2.999 / 2.989 mA | 99.8, 78.2 ps | 233 mV | -17.7 / -19.7 ps |

Every modulation lies within 3.135 to 3.465 mA, and no bit was wrong. The other benches that the change can move,
`signoff sim signoff/ricsel.toml ripple --corner ss_hot,ff_hot -j 2` and `wakeup anode --corner ss_hot,ff_hot -j 1`,
driver extracted:

| bench | ss_hot | ff_hot | row |
|---|---|---|---|
| wake-up, data high | 86.0 ns | 64.4 ns | at most 200 ns |
| rail start-up, data low | 91.5 ns | 70.8 ns | at most 200 ns |
| stray charge, data low | 0.131 pC | 0.095 pC | at most 10 pC |
| anode capacitance | 1.182 pF | 1.080 pF | at most 1.70 pF |
| supply ripple, one / zero level | 98.4 / 48.5 uA | 64.0 / 50.8 uA | at most 100 uA |

The array bench at ss_hot, `signoff sim signoff/ricsel.toml array --corner ss_hot -j 1` at commit 985460a, driver
extracted, took 16.9 CPU-minutes:

| figure | ss_hot | row |
|---|---|---|
| pattern errors | 0 bits | 0 bits |
| least modulation of the four channels | 3.184 mA | at least 3.135 mA |
| largest modulation | 3.293 mA | at most 3.465 mA |
| least and largest mean | 2.782 and 2.946 mA | 2.7 to 3.3 mA |
| running channels' level movement while channel 1 wakes | 57.6 uA | at most 100 uA |
| channel 1's wake-up from en, data low | 75.0 ns | at most 200 ns |
| channel 1's charge above its zero level | 0.31 pC | at most 10 pC |
| power | 128.4 mW | |

The first look at attempt 3, before the vcp sink changed, gave 3.186 mA there.

## Why attempt 3 was not taken

The sequence bench stopped at ff_hot in its vdda-absent case, 1.13 us in, with a step too small at the core's park
footer (`signoff sim signoff/ricsel.toml sequence --corner ff_hot -j 1` at commit 985460a, driver extracted), so its
six rows gave no value. At commit 98b48ad the same command completes and meets them (0.604 uA from vddh with vdda
absent, 3.154 V on the dummy cascode). With vdda absent the shift device's gate is at 0 V, so the gate line keeps
no DC path to vss but the park switch, which is off too. We suspect that, and did not confirm it. A weak path from
the gate line to vss, or a shift gated from a level that stays with vdda absent, would be the next step. Commit
a5b2999 takes the circuit and the layout back to 98b48ad, and the row stays open.

## Other figures of attempt 3

The model bench (`signoff sim signoff/ricsel.toml model --corner ss_cold,ff_hot -j 1` and `--corner tt,ss_hot`,
commit 985460a, driver extracted) gives the model's own modulation from 3.242 mA (ss_hot) to 3.338 mA and agrees with
the transistors within 0.22 to 0.85%. The supply ripple kept 1.6 uA of margin at ss_hot, 0.4 uA less than before,
and the mean at ss_hot fell about 36 uA with the larger modulation.

Mismatch, `signoff sim signoff/ricsel.toml match --corner ss_hot -j 2` and `--corner tt,ss_cold,ff_hot -j 2` at
commit 985460a, driver extracted, 30 samples a corner:

| corner | mean, least of 30 | modulation sigma |
|---|---|---|
| tt | 2.902 mA | 1.09% |
| ss_cold | 2.827 mA | 1.23% |
| ss_hot | 2.792 mA | 0.93% |
| ff_hot | 2.917 mA | 1.05% |

The row mean_current_mismatch (at least 2.7 mA) and the stretch row (at most 3%) are met, but the modulation's sigma
was 0.84% at most before and exceeded the 1% that the architecture's Budgets section gives the modulation chain.
The shift device has 0.52 um2 of gate. From its area and the slope of its drop we estimate its own share at about
0.1% of the modulation, which does not explain the rise, and the samples' draws may differ once a device is added to
the netlist. The rise was not split out.

## What is still open

The least modulation of the array stands in signoff/pending. A further attempt with the shift needs the gate line held with
vdda absent and its mismatch split out, then the sequence bench at every corner, the array bench at both corners and
the crossings, where ff_hot_slow_passives gave 3.545 mA at 800 mVppd before and the shift raises ss_cold more than
ss_hot.
