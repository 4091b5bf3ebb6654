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

Since commit ba6c6dc vdda has damped decoupling of its own, ricsel_vdda_decap: four MIM units of 60 um by 60 um, each
behind 19 ohm of rsil, 21.6 pF behind 4.8 ohm, 0.0144 mm2. The vdda wire's 0.5 nH then rings near 1.5 GHz at
4.8 ohm, damped, rather than near 4.6 GHz on the devices' 2.4 pF, so the die's vdda follows its vss. It is MIM because
a thin-oxide MOS capacitor leaks about 3 nA/um2 at ff_hot, which would spend the sleep budget many times over. The
decoupling of both supplies takes 0.065 mm2. Its effect on the static victim is in the note "Array: the static victim
follows the common cathode's ring, which the supply wires prolong".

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

### The array bench in CI

The clean-clone CI run at commit 315ee22 (with the vdda decoupling), `bash .ci/run` with an empty HOME:

| figure | ss_hot | ff_hot | row | limit | status |
|---|---|---|---|---|---|
| pattern errors | 0 | 0 | array_function | 0 bits | met |
| least modulation | 3.086 mA | 3.254 mA | array_modulation_low | at least 3.135 mA | missed at ss_hot |
| largest modulation | 3.195 mA | 3.373 mA | array_modulation_high | at most 3.465 mA | met |
| least mean | 2.822 mA | 2.926 mA | array_mean_low | at least 2.7 mA | met |
| largest mean | 2.981 mA | 3.078 mA | array_mean_high | at most 3.3 mA | met |
| wake-up from pd, the latest of channels 0, 2 and 3 | 128.4 ns | 78.9 ns | array_pd_wake | at most 200 ns | met |
| charge of channel 2 after pd's release | 2.91 pC | 0.07 pC | array_pd_stray_charge | at most 10 pC | met |
| running channels while channel 1 wakes | 52.2 uA | 38.1 uA | array_enable_disturb | at most 100 uA | met |
| channel 1's wake-up from en | 74.8 ns | 61.5 ns | array_enable_wake | at most 200 ns | met |
| channel 1's charge after en | 0.29 pC | 0.10 pC | array_enable_stray_charge | at most 10 pC | met |
| power | 127.4 mW | 150.4 mW | | | |
| die's vddh less vss over the measured bits | 30.0 mV pp | 27.0 mV pp | | | |

The channel holding a zero is the last to settle after pd's release (128.4 ns at ss_hot, against 106.4 ns for the
two holding a one), so channel 1's enable, 205 ns after the release, comes 77 ns after the array has settled at the
slowest corner. sleep4 gave 0.017 to 0.105 uA over the four corners, at most at ff_hot.

### make array

`make array` ran whole as its three parts side by side, on the array of commit 9785953 (the package with the
cathode's 0.2 ohm, before the vdda decoupling): `make array-bench JOBS=1` and `make array-cathode JOBS=3` at commit
9785953, and `make array-cases JOBS=4` at commit 5de8fc8, whose array, decks and package are the same. The part logs
and values are in doc/array (bench, cases and cathode, .txt and .csv), failures too.

The array bench at the corners that CI leaves out:

| figure | tt | ss_cold | row | limit | status |
|---|---|---|---|---|---|
| pattern errors | 0 | 0 | array_function_other_corners | 0 bits | met |
| least modulation | 3.221 mA | 3.046 mA | array_modulation_low_other_corners | at least 3.135 mA | missed at ss_cold |
| largest modulation | 3.442 mA | 3.264 mA | array_modulation_high_other_corners | at most 3.465 mA | met |
| least and largest mean | 2.919 to 3.078 mA | 2.888 to 3.047 mA | array_mean_low and _high_other_corners | 2.7 to 3.3 mA | met |
| wake-up from pd | 88.3 ns | 102.4 ns | array_pd_wake_other_corners | at most 200 ns | met |
| charge of channel 2 after pd's release | 0.14 pC | 0.96 pC | array_pd_stray_charge_other_corners | at most 10 pC | met |
| running channels while channel 1 wakes | 38.7 uA | 41.3 uA | array_enable_disturb_other_corners | at most 100 uA | met |
| channel 1's wake-up from en | 67.4 ns | 74.1 ns | array_enable_wake_other_corners | at most 200 ns | met |
| channel 1's charge after en | 0.04 pC | 0.12 pC | array_enable_stray_charge_other_corners | at most 10 pC | met |
| power | 139.2 mW | 127.4 mW | array_power (tt) | at most 140 mW | met |

The three cases at the four sign-off corners:

| case and figure | tt | ss_cold | ss_hot | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| coherent pattern, settled one and zero levels' movement | 27.7, 45.2 uA | 33.3, 65.0 uA | 41.3, 80.1 uA | 34.5, 28.9 uA | 100 uA | met |
| static victim, held one and held zero | 192.1, 171.1 uA | 214.2, 185.2 uA | 176.7, 161.1 uA | 138.2, 132.1 uA | 100 uA | missed at every corner |
| static victim, errors of the other three | 0 | 0 | 0 | 0 | 0 bits | met |
| disabled channel 1, its largest current | under 0.001 uA | under 0.001 uA | 175.0 uA | 144.3 uA | 1 uA | missed at ss_hot and ff_hot |
| disabled channel 1, the others' settled levels | 247.2 uA | 273.3 uA | 172.6 uA | 159.0 uA | 100 uA | missed at every corner |
| power, coherent pattern | 139.3 mW | 127.2 mW | 126.0 mW | 151.1 mW | | |
| die's vddh less vss, coherent pattern | 38.0 mV pp | 38.1 mV pp | 38.8 mV pp | 35.6 mV pp | | |

The budgets met are the four channels on one pattern, the array's wake-up from pd and from en, the running channels
while channel 1 wakes, the power at tt (139.2 against 140 mW) and every bit of every channel. The crosstalk budget is
missed wherever channels run on different phases: the static victim, the levels of the running channels beside a
disabled one, and the least modulation at ss_cold and ss_hot. The disabled channel's VCSEL also misses its 1 uA at
the hot corners (the note "Array: a disabled channel's VCSEL lit by the cathode's ring"). Each miss stands in
signoff/pending.

### The common cathode that the crosstalk budget asks of the package

array-cathode ran the static victim at the four corners with the common cathode's wire at 0.1 and 0.2 nH, its
0.2 ohm and every other part of the package kept:

| cathode inductance | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.5 nH (array-cases) | 192.1 uA | 214.2 uA | 176.7 uA | 138.2 uA |
| 0.2 nH | 99.99 uA | 102.8 uA | 71.0 uA | 69.0 uA |
| 0.1 nH | 80.9 uA | 77.8 uA | 60.8 uA | 61.6 uA |

Each figure is the larger of the held one and the held zero. At 0.1 nH the victim meets 100 uA at every corner, and
at 0.2 nH it misses at ss_cold by 2.8 uA and meets tt by 7 nA, so the array asks its package for at most 0.1 nH from
the common cathode to the driver's ground. Below 0.2 nH the held zero binds (60.8 to 80.9 uA at 0.1 nH), and most of
what is left there is the channel's own tail after 64 bits of one and its slow drift, not crosstalk. The rows keep
the package's 0.5 nH.

### The array with its vdda decoupling

After make array, the array as it lands, with the vdda decoupling, ran the static victim and the disabled channel
again at commit f080531, `signoff sim array/ricsel_array.toml array_victim --corner tt,ss_cold,ff_hot` and with
`--at cathode_inductance=0.1n` at the four corners, and `array_disabled --corner ss_hot,ff_hot --at
cathode_inductance=0.1n`:

| case and figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| static victim, 0.5 nH, held one and held zero | 168.8, 168.3 uA | 199.6, 189.2 uA | 165.4, 164.5 uA (the victim note) | 117.7, 126.0 uA | 100 uA |
| static victim, 0.1 nH | 11.4, 81.1 uA | 12.2, 80.2 uA | 28.9, 58.4 uA | 20.3, 61.5 uA | 100 uA |
| disabled channel 1, its largest current, 0.1 nH | | | 0.25 uA | 0.27 uA | 1 uA |
| disabled channel 1, the others' settled levels, 0.1 nH | | | 89.0 uA | 34.6 uA | 100 uA |

With the package's 0.5 nH the victim still misses everywhere. With the common cathode at 0.1 nH it meets 100 uA at
every corner, and at the hot corners, where the disabled channel lit at 0.5 nH, that channel stays within 1 uA and
the others' levels within 100 uA, so the datasheet's requirement on the package covers both.

### The static victim's supply path

With the cathode's wire at 1 pH the victim moved 31.2 and 59.9 uA at ss_hot (`signoff sim array/ricsel_array.toml
array_victim --corner ss_hot --at cathode_inductance=1p`, commit 9785953), most of it the channel's own drift and its
tail after a long one, and the supply wires add about 6 and 13 uA of it. With the cathode at 0.5 nH the vddh and vss
wires add about 105 and 58 uA, because the cathode's ring closes through the die and back out through them. The
damped vdda decoupling (commit ba6c6dc) was the first of three attempts on the die and the one kept: 165.4 and
164.5 uA at ss_hot on the same bench against 176.7 and 161.1 uA at commit 9785953. The diagnosis and the attempts are in the note "Array: the static
victim follows the common cathode's ring, which the supply wires prolong". make array ran before this decoupling.

The victim's patterns begin 120 ns after pd's release, while the array's wake-up takes up to 128 ns at ss_hot, so the
held one's drift is partly the victim's own wake-up. A 200 ns wait, as in the array bench, is not tried yet.

### The least modulation

The least modulation misses 3.135 mA at ss_hot (CI) and ss_cold (make array), and the largest reaches 3.442 mA at tt.
Over one corner the four channels' modulation spans up to 221 uA (tt, make array), so most of the array's spread is each channel's
settled levels moved by the others' edges, as in the victim, on top of the one channel's spread over corners and
input swings (3.171 to 3.414 mA on the schematic at commit 98b48ad). Three recorded attempts on the one channel's
spread are in the note "Array: least modulation short of 3.135 mA at ss_hot". The third, drawn at commit 985460a,
met the array row at ss_hot (3.184 mA, array bench, driver extracted) but stopped the sequence bench at ff_hot and
raised the modulation's mismatch sigma to 1.23% at ss_cold, so it was reverted. The row stands in
signoff/pending.

### CI time

The clean-clone CI run at commit 315ee22 took 10 minutes 33 seconds on 8 cores and 60.2 core-minutes of user and
system time (3583 and 30 s), against the plan's 25 minutes and 140 core-minutes, pip's install and the build
included. The array's configuration took 616 s, its two array runs about 10 minutes each on one thread, against the
40 core-minutes that the array's benches are allowed, and it set the run's wall time. The one channel's
configuration took 397 s for its rows and 69 s for its faults. On a 2-core machine the same work would take about
30 minutes by its core-minutes; that was not run. A second clean-clone run at commit f9ac90a, after documents and
the pending list's text only, took 11 minutes 24 seconds and 63.9 core-minutes.

Three changes brought CI there from the 36 minutes and 164 core-minutes of the clean-clone run at commit 98b48ad:

- The array has its own configuration, started beside the one channel's, so its runs begin at once instead of about
  16 minutes in.
- prbs measures one whole PRBS7 period after its 32 settling bits instead of two. The first period of a two-period
  run at commit 98b48ad gave every figure of both periods within 0.1 ps and 0.02% at tt and ss_hot.
- match prints its levels and mean alone and runs at reltol 1e-3. Against 1e-4, over the 30 paired samples, its
  modulation moved by at most 0.22% and its mean by at most 0.12% at tt, ss_hot and ff_hot.

wakeup, sequence and the array decks keep reltol 1e-4: every looser tolerance tried moved wakeup's stray charge by
more than 0.5% or stopped sequence on a step too small (the comments beside their tran lines). The array's was not
tried, since the package study above showed that each channel's own edges set its step and the run fits its share.

### The first bench

The first array bench, at commit f0ce287, ran the other channels' patterns while channel 1 woke, waited 120 ns and
had no source hold in the rail yet. It took 57 and 58 minutes on one thread at ss_hot and ff_hot, read disturb_ua as
196.8 and 180.4 uA, most of it the patterns' own crosstalk through the package, and could not judge channel 1's
wake-up, since that crosstalk moved its held zero level more than the 5% band. Read by hand, channel 1 lit to
3.8 mA with data low for 15 to 20 ns and carried 29.6 and 25.3 pC, the design review's case D1. The bench now holds
the running channels' data while channel 1 wakes.
