# Four channels: decoupling, package and the array's benches

RICSEL4 runs four channels from one set of supply pins. For a one a channel draws 3.3 mA more from vddh than for a
zero, and its VCSEL returns that current off chip through the common cathode, so four channels on one pattern step
the vddh current by 13.2 mA at each edge, and by 17.5 mA at the top DAC code. The array's benches therefore feed the
macro through a package model, and the macro carries its own vddh-to-vss decoupling.

## Package model

benches/package.inc holds the package as one subcircuit between the bench's ideal sources and the die. Each bond
wire is 0.5 nH and 0.2 ohm, and mutual inductance is left out.

| path | wires | together |
|---|---|---|
| vdda | one | 0.5 nH, 0.2 ohm |
| vddh | two in parallel | 0.25 nH, 0.1 ohm |
| vss | two in parallel | 0.25 nH, 0.1 ohm |
| common cathode of the four VCSELs to the bench's ground | one | 0.5 nH (the parameter cathode_inductance), 0.2 ohm |

Each VCSEL (vcsel_cathode in benches/parts.inc) is the single-channel model, 2.2 V and 50 ohm blocking reverse
current with 850 fF at the anode, whose branch and capacitor both return to the common cathode node. The
single-channel benches keep their VCSEL returning to ground. The reference current comes from the bench's own vdda,
ahead of the wire, and pd, en and the data legs are driven against the bench's ground, so they see the die's vss
move.

We sized each element from the part's physics. A 25 um gold wire has 0.05 ohm a mm at DC. Its skin depth is 2.5 um
at 1 GHz and 1.1 um at 5 GHz, which gives 0.14 and 0.29 ohm a mm, and 0.5 nH is about 0.65 mm of wire, so the 0.2 ohm
of each wire holds up to 5 GHz. The cathode's return had no resistance until commit 4f0e4b7, which gave it the same
wire's 0.2 ohm (a VCSEL die's bottom contact alone would be about 0.04 ohm). That lifts the cathode by 2.4 mV under
the four channels' 12 mA and moved no figure of a shortened array bench by more than 5 uA at ss_hot and ff_hot.
Three things are left out on purpose:

- The bond pads' capacitance, 25 to 75 fF for the kit's 80 um pad, beside 76 pF on vddh and vss and about 2.4 pF of
  devices on vdda.
- Mutual inductance. Neighbouring wires couple with k near 0.44, so a pair is 0.33 to 0.36 nH rather than 0.25 nH,
  and the supply loop 0.27 to 0.40 nH, depending on pad order, against the model's 0.5 nH. The model errs high.
- A bond wire and a pad on each anode. A VCSEL bonded to its out pad adds about 0.5 nH in series with its anode,
  which rings with the 850 fF near 7.7 GHz, and 25 to 75 fF on the anode. The package subcircuit does not reach the
  anodes, and no bench of the project models them yet.

### What sets the time step

The array bench spends about 40 time points a bit while its four channels switch. A shortened copy of the bench (all
four channels on their own phases for 44 measured bits, commit 98b48ad, ss_hot, driver extracted, one thread) split
the cause by shrinking one part of the package at a time to 1 pH:

| variant at ss_hot | time points a bit | CPU time | cathode bounce | die's vddh less vss |
|---|---|---|---|---|
| package as it was | 39.9 | 552 s | 204.9 mV pp | 30.4 mV pp |
| cathode wire at 1 pH | 37.5 | 499 s | 0.3 mV pp | 30.8 mV pp |
| vddh and vss wires at 1 pH | 39.7 | 524 s | 211.2 mV pp | 1.7 mV pp |
| vdda wire at 1 pH | 39.6 | 574 s | 200.7 mV pp | 30.3 mV pp |
| all three at 1 pH | 36.7 | 482 s | 0.3 mV pp | 1.7 mV pp |

The package's resonances are these:

| resonance | L | C | frequency | Q |
|---|---|---|---|---|
| common cathode, through the VCSELs' 850 fF and the anodes' capacitance to the die | 0.5 nH | 1.9 pF at ss_hot, 1.45 pF at ff_hot | 5.2 GHz at ss_hot, 5.9 GHz at ff_hot | 2.1 and 3.0, set by the four VCSELs' 50 ohm |
| the die's vddh to vss with the decoupling | 0.5 nH | 76 pF behind 2.6 ohm | 0.82 to 0.86 GHz | 0.9 to 1.0 |
| the die's vdda, with no decoupling of its own | 0.5 nH | about 2.4 pF of devices | about 4.6 GHz | not resolved |

The first two were fitted to v(cathode) after one isolated edge and computed, the third fitted roughly. So the
package's rings are not what sets the step: with every wire at 1 pH the bench still takes 36.7 points a bit. Each
channel's own edge sets it, about 37 points in any bit that holds an edge, with or without the package. The one
channel's prbs bench, which has no package, takes 37.2 points in a bit with an edge and 5.1 in a bit without, 22 a
bit overall at ss_hot. Four channels on their own phases put an edge into about 15 bits of 16, where one PRBS7 puts
one into every second bit. The lever for the array's CPU time is therefore the number of switching bits or the
tolerance at the edges, not the package model.

## Decoupling

The decoupling recharges through the vddh and vss wires in series, 0.5 nH and 0.2 ohm. For a 17.5 mA step to move
the die's supply by no more than 50 mV, the characteristic impedance of that inductance with the decoupling must stay
under about 2.9 ohm, which asks for at least 61 pF. A series resistance near that impedance damps the resonance near
900 MHz.

ricsel_decap is nine equal units from vddh to vss. Each is one MIM (cap_cmim) of 75 um by 75 um, the largest single
MIM that the kit's rules allow, behind its own rsil of 4 um by 12 um. The units leave room for the straps between
them and can be placed over other circuits' routing where Metal5 is free.

| | typical | low corner (bcs) | high corner (wcs) |
|---|---|---|---|
| capacitance | 75.9 pF | 68.3 pF | 83.5 pF |
| series resistance | 2.57 ohm | 2.25 ohm | 2.90 ohm |
| characteristic impedance with 0.5 nH | 2.57 ohm | 2.71 ohm | 2.45 ohm |
| droop for a 17.5 mA step with a 100 ps edge | 39.9 mV | 37.7 mV | 42.2 mV |
| left 1.2 ns after the step, peak to peak | 0.8 mV | 1.9 mV | 0.6 mV |

The MIM takes 0.051 mm2 (9 times 5625 um2). The last two rows come from a hand deck with ideal elements at the values
above (wires, resistance, capacitance and a current step), not from the kit's models. No MOS capacitor is used: a
single thick-oxide device across vddh would hold more than the 3.3 V that the process rates its oxide for.

## Benches

Every array bench starts asleep and releases pd at 2 ns. The operating point of the awake array did not converge
from the one channel's nodesets (the note "Whole-circuit operating point fails with pd low"), so the array does not
start awake as the one channel's pattern benches do. Channel k sends PRBS7 at a phase 32k bits after channel 0's.
ricsel.prbs writes each stimulus to benches/stimulus (array.inc and array_NAME.inc), with the release time and the
wait as parameters of the generator, and ricsel.array reads the figures. The four decks differ only in their title
and stimulus: each includes its stimulus and then benches/array_fixture.inc, which holds the array, its package, its
sources and its VCSELs.

| bench | what runs | figures | where |
|---|---|---|---|
| array | channels 0, 2 and 3 enabled at pd's release, holding a one, a zero and a one; 205 ns after the release, channel 1 enabled with data low while they hold their data for 400 bits (128 ns); then every channel on its own phase for 8 bits and 64 measured bits | pattern_errors (all four), imod_min_ma, imod_max_ma, imean_min_ma, imean_max_ma, pd_wake_ns, pd_stray_pc, disturb_ua, enable_wake_ns, enable_stray_pc, power_mw | CI at ss_hot and ff_hot; make array at tt and ss_cold |
| array_coherent | every channel on the same phase, 8 bits and one measured period | coherent_ua | make array |
| array_victim | channel 1 held high for 64 bits, then low for 64, while the others run their own phases | victim_ua, pattern_errors of the others | make array |
| array_disabled | channel 1 never enabled, its data running, while the others run their own phases for one measured period | dark_ua, disabled_ua | make array |

The array bench runs 360.7 ns. The figures are:

- pattern_errors, imod and imean: as in the prbs bench, over each channel's 64 measured bits. The phases are chosen
  so that every channel's 64 bits hold runs of four ones and four zeros and 31 to 34 ones.
- pd_wake_ns and pd_stray_pc: the array's wake-up from pd. Nothing switches until channel 1's enable, so channels
  0, 2 and 3 are read whole from the release. Each one's final level is the mean over the last 20 ns before the
  enable, which must be still and within 10% of its design level, and pd_wake_ns is the latest of the three to stay
  within 5% of it. pd_stray_pc is channel 2's charge above its final zero level.
- disturb_ua: the largest peak-to-peak movement of the held levels of channels 0, 2 and 3, read at every bit centre
  from channel 1's enable until the patterns begin. Holding their data leaves the enable's own effect; their
  patterns' crosstalk is what the coherent and victim cases measure.
- enable_wake_ns and enable_stray_pc: channel 1's current read at its bit centres, whose phase its measured pattern
  gives. Its final level is the mean over the last 20 ns of the hold, which must be still and within 10% of
  1.35 mA.
- power_mw: from the bench's vdda and vddh sources over the measured bits, reference included.

The array rows of CI are in signoff/ricsel4.toml, with sleep4 and the one channel's four corners, and CI starts
that configuration beside the one channel's, so the array's two long runs begin at once. The cases of `make array`
and the array bench's rows at tt and ss_cold are in array/ricsel_array.toml, which includes signoff/ricsel4.toml.
`make array` has three parts, which `make -j 3 array` runs side by side: array-cases (the three cases at the four
sign-off corners), array-bench (the array bench at tt and ss_cold) and array-cathode (the static victim at the four
corners with the cathode's inductance at 0.1 and 0.2 nH). Each copies its figures to doc/array.

| budget | limit | row |
|---|---|---|
| levels of four channels on one pattern | 100 uA pp | array_coherent_levels |
| a victim held high, then low | 100 uA pp | array_victim_levels |
| running channels while channel 1 wakes | 100 uA pp | array_enable_disturb |
| the array's wake-up from pd, channels 0, 2 and 3 | 200 ns | array_pd_wake |
| charge of the zero channel above its level after pd's release | 10 pC | array_pd_stray_charge |
| channel 1's wake-up from en | 200 ns | array_enable_wake |
| channel 1's charge above its zero level after en, data low | 10 pC | array_enable_stray_charge |
| a disabled channel's VCSEL | 1 uA | array_disabled_dark |
| running channels while one is disabled | 100 uA pp | array_disabled_levels |
| power of four running channels at tt | 140 mW | array_power |

## Results

Every figure below comes from `signoff sim` on one bench at one corner, with the driver simulated from its drawn
layout, extracted for capacitance only, and the core, taps, rails, input buffers, pre-amplifiers and the decoupling
as schematics with the kit's junction areas and estimated wire loads, each on one thread.

The array bench as it stands, at commit adb92aa (`signoff sim signoff/ricsel.toml array --corner ss_hot` and
`--corner ff_hot`), at the two corners that CI runs:

| figure | ss_hot | ff_hot | row | limit | status |
|---|---|---|---|---|---|
| pattern_errors | 0 | 0 | array_function | 0 bits | met |
| imod_min_ma | 3.093 mA | 3.250 mA | array_modulation_low | at least 3.135 mA | missed at ss_hot |
| imod_max_ma | 3.171 mA | 3.386 mA | array_modulation_high | at most 3.465 mA | met |
| imean_min_ma | 2.820 mA | 2.924 mA | array_mean_low | at least 2.7 mA | met |
| imean_max_ma | 2.981 mA | 3.078 mA | array_mean_high | at most 3.3 mA | met |
| disturb_ua | 51.2 uA | 40.7 uA | array_enable_disturb | at most 100 uA | met |
| enable_wake_ns | 58.5 ns | 45.9 ns | array_enable_wake | at most 200 ns | met |
| enable_stray_pc | 0.24 pC | 1.33 pC | array_enable_stray_charge | at most 10 pC | met |
| power_mw | 127.4 mW | 150.3 mW | | | |
| die's vddh less vss over the measured bits | 31.2 mV pp | 25.2 mV pp | | | |
| time on one thread | 25.1 minutes (22.1 CPU) | 35.1 minutes (29.4 CPU) | | | |

The clean-clone CI run at commit 4bf60b6, with the rail's final source hold, gave at ss_hot and ff_hot: no pattern
error, modulation 3.087 to 3.194 mA and 3.251 to 3.385 mA, mean 2.822 to 2.982 mA and 2.926 to 3.079 mA, disturb_ua
52.2 and 37.7 uA, enable_wake_ns 74.8 and 61.6 ns, enable_stray_pc 0.29 and 0.10 pC, and 127.4 and 150.4 mW.
sleep4 gave 0.017 to 0.105 uA over the four corners, at most at ff_hot.

The least modulation at ss_hot misses by 42 uA and stands in signoff/pending; the one channel alone gives 3.172 mA
there, and the note "Array: running channels' levels move 200 uA through the package" traces the loss to the die's
supply bounce. Two thirds of the time points fall in the 80 bits where the four channels switch, since the bond
wires ring at each edge, so the two CI runs take about 51.5 CPU minutes against the 45 that the array's benches are
allowed, which also stands in signoff/pending.

### The first bench

The first array bench, at commit f0ce287, ran the other channels' patterns while channel 1 woke, waited 120 ns and
had no source hold in the rail yet. It took 57 and 58 minutes on one thread at ss_hot and ff_hot, read disturb_ua as
196.8 and 180.4 uA, most of it the patterns' own crosstalk through the package, and could not judge channel 1's
wake-up, since that crosstalk moved its held zero level more than the 5% band. Read by hand, channel 1 lit to
3.8 mA with data low for 15 to 20 ns and carried 29.6 and 25.3 pC, the design review's case D1.

The coherent pattern at ss_hot (commit f0ce287, 21 minutes on one thread) moved each channel's settled one level 40.9 uA and its zero level 77.6 uA peak to peak
over one PRBS7 period (coherent_ua = 77.6 uA, within 100 uA), with 39.1 mV peak to peak on the die's supply and
125.9 mW. The four channels read alike, since their circuits and pattern are the same and no mismatch was drawn.

The array bench at tt (`signoff sim array/ricsel_array.toml array --corner tt`) and the disabled channel at ff_hot
(`signoff sim array/ricsel_array.toml array_disabled --corner ff_hot`) were stopped unfinished after 55 and 32
minutes, so the power row at tt has no figure yet, and the array bench at tt ran with the first bench. Not run yet: the array bench at ss_cold, the coherent pattern at tt, ss_cold and ff_hot, and the static
victim and the disabled channel at every corner. `make array` has not been run whole.
