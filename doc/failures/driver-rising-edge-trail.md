# Driver: rising edge trails and the rising crossings lead

The first cut rose in 112 ps and fell in 74 ps at tt, with a duty-cycle distortion of -17 ps: the rising crossings at the middle level came early, and the rise then crawled to its top. On the driver bench at tt, with 500 mVppd at the steering pair from 70 ohm legs, we probed the anode-side cascode in a scratch copy of the bench.

## Cause

The rise is the anode-side switch turning off. Its cascode keeps conducting while it charges the node under it, about 0.4 pF of switch drain and cascode source, and its transconductance falls with its current, so its current decays roughly as the inverse of time. The fall has no such trail, since the switch turning on pulls the node down with the full tail.

The crossings have a second cause. At each crossing both switches carry about half the tail and the tail node dips by 50 to 100 mV. The capacitance on that node then supplies part of the tail current, so both switches carry less than half at the crossing. The switch turning off crosses its middle early, and the one turning on crosses late. For the anode that moves the rising crossing earlier and the falling crossing later. A trial with 1 pF more on the tail node moved the duty-cycle distortion on the driver bench from -11 to -19 ps.

## Fix

We made the nodes under the cascodes smaller (cascodes 100 um instead of 200 um) and added the feed-forward of the original: twelve PMOS source fingers whose gates are coupled to the dummy-side switch drain through 0.18 pF and return through 1.3 kohm to a diode of their own at the source's density. That drain falls fast when the anode side turns off, so the fingers push up to about 0.6 mA more into the anode for about 0.4 ns. At the falling edge the same drain rises slowly and the fingers change little. Their DC, 0.6 mA, is part of the 4.65 mA source, which keeps 81 cascoded fingers.

Driver bench at tt, as committed (500 mVppd, 70 ohm legs, 55 ps edges at the pins), in a scratch copy with device probes on 2026-12-20, schematic:

| figure | first cut | final sizes, feed-forward cut | final |
|---|---|---|---|
| anode-side cascode current, 80% to 20% at turn-off | 73.9 ps | 74.8 ps | 73.8 ps |
| anode-side cascode current, 20% to 2% at turn-off | 142 ps | 162 ps | 160 ps |
| anode-side cascode current, 20% to 80% at turn-on | 33.9 ps | 29.0 ps | 28.9 ps |
| VCSEL current rise, 20-80% | 121.2 ps | 123.1 ps | 92.3 ps |
| VCSEL current fall, 80-20% | 76.4 ps | 70.4 ps | 66.0 ps |
| rise less fall | 44.9 ps | 52.7 ps | 26.2 ps |
| duty-cycle distortion | -9.8 ps | -15.9 ps | -16.8 ps |
| off switch share of the tail | 1.8% | 0.2% | 0.2% |

The 20% to 2% time did not shorten. The off switch now keeps 0.2% of the tail instead of 1.8%, so the trail runs on to a lower current, and the wider steering pair (180 um, for the off share) gives back what the narrower cascodes saved. The feed-forward fills the trail at the anode instead.

## What is still open

In the whole circuit (prbs at tt, ss_cold, ss_hot and ff_hot, both swings, 2026-12-21, schematic) the rise is 89.0 to 102.3 ps and the fall 67.0 to 78.0 ps, both within 105 ps, but the rise less fall is 17.4 to 26.8 ps and the duty-cycle distortion -14.1 to -21.6 ps, against 15 and 10 ps. The first cut gave 112 and 74 ps and -16.6 ps at tt. More feed-forward fingers shorten the rise further, but their gates have not settled at the end of a short run, so their DC follows the data and adds to the modulation. Sixteen fingers took the rise less fall at ss_hot on the driver bench from 26.5 to 22.2 ps and added 0.12 mA of modulation. Neither the feed-forward nor a keep-alive of 120 uA a side moved the duty-cycle distortion by more than 4 ps. It needs less capacitance on the tail node or a tail node that does not dip at the crossings.
