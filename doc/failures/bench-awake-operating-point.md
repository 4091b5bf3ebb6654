# Whole-circuit operating point fails with pd low

The first prbs bench took its operating point with pd held low. At tt and 400 mVppd every gmin and source stepping method failed and the pseudo-transient ended in NaN. At 800 mVppd the same deck converged, which shows how narrow the solver's path was. The level shifter in the bias block is bistable, and from an operating point with pd low it can also settle half-way, with both pdh and pdhb low and 192 uA drawn from vddh.

We start every whole-circuit bench asleep, where every gate is parked and the operating point is well defined, and release pd at 2 ns as a real driver would. The data source waits at its first level for 200 ns, the wake-up limit, before the pattern starts. The transient's largest step rose from 4 ps to 20 ps to pay for the wait, which moved imod, imean and the edges by under 0.01% at tt.

## Nodesets of the settled macro

The wait cost CI more than it was worth. In a match run at tt, the 120 ns before the pattern took 415 of 859
time points and 16 of 40 CPU seconds, over 120 runs of match. A nodeset of only the level shifter's and the power-down
nodes still failed every stepping method, but nodesets of every schematic net of the macro, taken from the last point
of a released run at tt, converge in about a second at tt, at ss_cold and for a mismatch sample at tt, and land on
the state that the released run settles to.

So prbs, match and ripple now hold pd low from the start, include benches/states/ricsel.inc and begin their bits at
1 ns. `make states` writes that file (python3 -m ricsel.state) from benches/state.sp, the macro released with data
high and run to 300 ns at tt, and keeps only nets that the schematics name, since the extracted driver's own net
names change with the layout. A test fails while the file names a net that the schematics no longer have. A match run
at tt then took 23.5 CPU seconds against 39.6. The wake-up itself stays the wakeup bench's, which still starts asleep.

The array does not take the same start. Its channels are the one channel's blocks, so nodesets copied from the one
channel's settled nets to channels 0, 2 and 3 of ricsel4 (and to all four, as a second trial) named every net there
was, yet at ss_hot, through the package model, dynamic gmin stepping failed after about two minutes, and we stopped
the run in true gmin stepping. With channel 1's nets also set from the parked one channel it went the same way. The array benches therefore still
start asleep and release pd at 2 ns.
