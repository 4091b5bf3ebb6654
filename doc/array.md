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
| common cathode of the four VCSELs to the bench's ground | one | 0.5 nH |

Each VCSEL (vcsel_cathode in benches/parts.inc) is the single-channel model, 2.2 V and 50 ohm blocking reverse
current with 850 fF at the anode, whose branch and capacitor both return to the common cathode node. The
single-channel benches keep their VCSEL returning to ground. The reference current comes from the bench's own vdda,
ahead of the wire, and pd, en and the data legs are driven against the bench's ground, so they see the die's vss
move.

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

Every array bench starts asleep, releases pd at 2 ns, and waits 120 ns before the running channels begin their
patterns. Bit n of a bench counts from that moment, and channel k sends PRBS7 at a phase 32k bits after channel 0's.
ricsel.prbs writes each stimulus to benches/stimulus (array.inc and array_NAME.inc), with the release time and the
wait as parameters of the generator, and ricsel.array reads the figures.

| bench | what runs | figures | where |
|---|---|---|---|
| array | channels 0, 2 and 3 from bit 0; channel 1 enabled at bit 16 with data low and held low for 300 bits (96 ns); then every channel on its own phase for 8 bits and 64 measured bits | pattern_errors (all four), imod_min_ma, imod_max_ma, imean_min_ma, imean_max_ma, disturb_ua, enable_wake_ns, enable_stray_pc, power_mw | CI at ss_hot and ff_hot; make array at tt and ss_cold |
| array_coherent | every channel on the same phase, 8 bits and one measured period | coherent_ua | make array |
| array_victim | channel 1 held high for 64 bits, then low for 64, while the others run their own phases | victim_ua, pattern_errors of the others | make array |
| array_disabled | channel 1 never enabled, its data running, while the others run their own phases for one measured period | dark_ua, disabled_ua | make array |

The array bench runs 248.7 ns. The figures are:

- pattern_errors, imod and imean: as in the prbs bench, over each channel's 64 measured bits. The phases are chosen
  so that every channel's 64 bits hold runs of four ones and four zeros and 31 to 34 ones.
- disturb_ua: the largest peak-to-peak movement of the settled one or zero level of channels 0, 2 and 3 from bit 0
  until channel 1's pattern begins, which spans 16 bits before its enable and the whole hold.
- enable_wake_ns and enable_stray_pc: channel 1's current is read at its bit centres, whose phase its measured
  pattern gives, so the other channels' edges fall between the readings. Its final level is the mean over the last
  20 ns of the hold, which must be still and within 10% of 1.35 mA. A channel that is not settled 76 ns after its
  enable therefore fails the figure rather than reading high.
- power_mw: from the bench's vdda and vddh sources over the measured bits, reference included.

The array rows of CI are in signoff/ricsel.toml. The cases of `make array` and the array bench's rows at tt and
ss_cold are in array/ricsel_array.toml, which includes the sign-off configuration. `make array` runs the three cases
at the four sign-off corners and the array bench at tt and ss_cold, and copies the figures to doc/array.

| budget | limit | row |
|---|---|---|
| levels of four channels on one pattern | 100 uA pp | array_coherent_levels |
| a victim held high, then low | 100 uA pp | array_victim_levels |
| running channels while channel 1 wakes | 100 uA pp | array_enable_disturb |
| channel 1's wake-up from en | 200 ns | array_enable_wake |
| channel 1's charge above its zero level after en, data low | 10 pC | array_enable_stray_charge |
| a disabled channel's VCSEL | 1 uA | array_disabled_dark |
| running channels while one is disabled | 100 uA pp | array_disabled_levels |
| power of four running channels at tt | 140 mW | array_power |

## Results

Every figure below comes from `signoff sim` on one bench at one corner, with the driver simulated from its drawn
layout, extracted for capacitance only, and the core, taps, rails, input buffers, pre-amplifiers and the decoupling
as schematics with the kit's junction areas and estimated wire loads. Each ran on one thread at commit f0ce287 (the
array top with its decoupling, and the benches as committed).

| bench | corner | command | time on one thread |
|---|---|---|---|
| array | ss_hot | `signoff sim signoff/ricsel.toml array --corner ss_hot` | 57 minutes |
| array | ff_hot | `signoff sim signoff/ricsel.toml array --corner ff_hot` | 58 minutes |
| array_coherent | ss_hot | `signoff sim array/ricsel_array.toml array_coherent --corner ss_hot` | 21 minutes |

The array bench at the two corners that CI runs:

| figure | ss_hot | ff_hot | row | limit | status |
|---|---|---|---|---|---|
| pattern_errors | 0 | 0 | array_function | 0 bits | met |
| imod_min_ma | 3.081 mA (channel 2) | 3.254 mA | array_modulation_low | at least 3.135 mA | missed at ss_hot |
| imod_max_ma | 3.202 mA (channel 1) | 3.386 mA | array_modulation_high | at most 3.465 mA | met |
| imean_min_ma | 2.827 mA (channel 3) | 2.925 mA | array_mean_low | at least 2.7 mA | met |
| imean_max_ma | 2.981 mA (channel 1) | 3.078 mA | array_mean_high | at most 3.3 mA | met |
| disturb_ua | 196.8 uA (channel 2's zero) | 180.4 uA (channel 3's one) | array_enable_disturb | at most 100 uA | missed |
| enable_wake_ns | not measured | not measured | array_enable_wake | at most 200 ns | fails |
| enable_stray_pc | not measured | not measured | array_enable_stray_charge | at most 10 pC | fails |
| power_mw | 127.3 mW | 150.2 mW | | | |
| die's vddh less vss over the measured bits | 31.2 mV pp | 25.4 mV pp | | | |

The running channels' levels move about twice the budget, and that movement does not come from channel 1's wake-up
(the note "Array: running channels' levels move 200 uA through the package"). Channel 1's own held zero level moves
202 uA (ss_hot) and 150 uA (ff_hot) peak to peak over the last 20 ns of its hold for the same reason, more than the
5% band, so its wake-up and stray charge are not measured. Read by hand from the same waveforms with the band test
left out, channel 1 stays dark for 7 to 8 ns after its enable, then lights to 3.8 mA (ss_hot) or 3.6 mA (ff_hot) with
data low for about 15 to 20 ns before it falls toward its zero level, which it reaches about 50 ns (ss_hot) and 60 ns
(ff_hot) after the enable. It carries 29.6 pC (ss_hot) and 25.3 pC (ff_hot) above the mean of the hold's last 20 ns
(1.372 and 1.398 mA), nearly all of it in the first 60 ns. That is the light of a channel woken with data low before
its rail is up, which the design review's case D1 holds to 10 pC; the change that keeps such a channel dark had not
landed when this ran.

The coherent pattern at ss_hot moved each channel's settled one level 40.9 uA and its zero level 77.6 uA peak to peak
over one PRBS7 period (coherent_ua = 77.6 uA, within 100 uA), with 39.1 mV peak to peak on the die's supply and
125.9 mW. The four channels read alike, since their circuits and pattern are the same and no mismatch was drawn.

The run time is the other finding. The plan costs one array run at 18 core-minutes with the driver extracted; at
ss_hot it took 57 minutes on one thread and at ff_hot 58, about 26 core-seconds a simulated nanosecond while the
channels run, so the two CI runs take about 115 core-minutes against the 45 that the array's benches are allowed.

The array bench at tt (`signoff sim array/ricsel_array.toml array --corner tt`) and the disabled channel at ff_hot
(`signoff sim array/ricsel_array.toml array_disabled --corner ff_hot`) were stopped unfinished after 55 and 32
minutes, so the power row at tt has no figure yet. Not run yet: the array bench at ss_cold, the coherent pattern at tt, ss_cold and ff_hot, and the static
victim and the disabled channel at every corner. `make array` has not been run whole.
