# Whole-circuit operating point fails with pd low

The first prbs bench took its operating point with pd held low. At tt and 400 mVppd every gmin and source stepping method failed and the pseudo-transient ended in NaN. At 800 mVppd the same deck converged, which shows how narrow the solver's path was. The level shifter in the bias block is bistable, and from an operating point with pd low it can also settle half-way, with both pdh and pdhb low and 192 uA drawn from vddh.

We start every whole-circuit bench asleep, where every gate is parked and the operating point is well defined, and release pd at 2 ns as a real driver would. The data source waits at its first level for 200 ns, the wake-up limit, before the pattern starts. The transient's largest step rose from 4 ps to 20 ps to pay for the wait, which moved imod, imean and the edges by under 0.01% at tt.
