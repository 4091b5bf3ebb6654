# Array bench: channel 1's wake-up judged against the pattern's zero level

The first array figures took channel 1's final level after its enable from the settled zero level of its measured
pattern, and read the current at every time point of the hold. On the four-channel stand-in (tt, schematic, not
committed) the channel held 1.356 mA with data low at the end of the hold, while its settled zero under the pattern
was 1.257 mA, 7% lower. The current was never within 5% of 1.257 mA, so the wake-up could not be measured. The other
channels' edges also kicked its current between the bit centres by more than the 5% band.

The final level is now the mean over the last 20 ns of the hold, still and within 10% of 1.35 mA, as the wakeup
bench takes its final level. The current is read at channel 1's bit centres, whose phase its measured pattern gives,
so the other channels' edges fall between the readings. The stand-in then gave 64.3 ns and 57.9 pC.
