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

None yet, so the rows stand in signoff/pending with these figures. The levers are a lower supply impedance (more
decoupling, or its resistance lowered, which the hand estimate in the array note trades against ringing), the
driver's rejection of vddh, which the supply_ripple row already tracks, and the share of vss bounce that reaches the
bias references, which a run with an ideal vss would show.
