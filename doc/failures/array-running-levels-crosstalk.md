# Array: running channels' levels move 200 uA through the package

The first run of the array bench at ss_hot (`signoff sim signoff/ricsel.toml array --corner ss_hot`, commit f0ce287,
driver extracted, the other blocks as schematics) decided every bit of the four channels, but the settled levels of
channels 0, 2 and 3 moved 111 to 197 uA peak to peak between the start of their patterns and channel 1's pattern
(disturb_ua = 196.8 uA against 100 uA), and the least modulation over 64 bits was 3.081 mA against 3.135 mA. At ff_hot the same bench gave 180.4 uA, with
the modulation inside its rows.

## Cause

The movement is not channel 1's wake-up. Over bits 200 to 316, 63 to 100 ns after channel 1's enable, when its
current had settled, the levels of the three still moved 100 to 170 uA, and channel 1's own held zero level moved
202 uA peak to peak over the last 20 ns of its hold. The die's vddh less vss moved 31.2 mV peak to peak over the
measured bits. The same bench with every channel on one pattern (array_coherent, ss_hot) moved the levels only
77.6 uA, so what moves a channel's settled bits is the others' edges, which come at any point of its runs when the
phases differ. The single channel's settled levels already move 105.9 uA with 50 mV of vddh ripple at ss_hot (the note "VCSEL levels follow
vddh ripple"), so 31 mV of package bounce alone accounts for roughly 65 uA. The share of vss and of the common
cathode was not split out.

## Fix

The bench asked the wrong question of the running channels. While channel 1 wakes they now hold their data, channels
0 and 3 high and channel 2 low, so disturb_ua reads what the enable does to their levels, and the patterns' own
crosstalk is left to the coherent and victim cases of `make array`. The wait before the enable grew to 200 ns, since
four taps settle the master lines in up to 132 ns at ss_hot and still data costs few time points. With the source
hold in the rail (commit adb92aa, `signoff sim signoff/ricsel.toml array --corner ss_hot` and `--corner ff_hot`,
driver extracted):

| corner | disturb_ua | enable_wake_ns | enable_stray_pc | imod least | CPU time |
|---|---|---|---|---|---|
| ss_hot | 51.2 uA | 58.5 ns | 0.24 pC | 3.093 mA | 22.1 min |
| ff_hot | 40.7 uA | 45.9 ns | 1.33 pC | 3.250 mA | 29.4 min |

The enable rows are met at both corners. The least modulation at ss_hot, read over 64 bits while the four channels
switch at different phases, still misses 3.135 mA and stands in signoff/pending; the levers above remain for it.
