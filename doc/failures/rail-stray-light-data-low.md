# Stray light at a wake-up with data low

A channel woken with data held low lit its VCSEL at up to about 3.9 mA for some 35 ns, which put 58.7 to 60.2 pC
above the final zero level at the four corners. In an array whose channels are enabled by zone, that is light
outside the zone's frame.

Cause: until vrail is up the pre-amplifier holds sp and sn near vss, so neither switch of the steering pair
conducts, while the PMOS source, whose gate sits on the bias block's ibias, comes up within about 20 ns of the
release. The VCSEL then carries the source's one level until the rail has started.

Fix: the rail tells when its replica output has passed half of vdda (a comparator against the middle tap of its
target ladder, on the rail's own bias) and until then holds the driver's ibias at vddh through a new port. Holding
the source alone was not enough. The driver's vcn is made by a 50 uA branch on the same gate, so it sags while the
source is held and then takes some 40 ns to come up, and with vcn low the anode side's cascode starves the tail node
and the off switch takes part of the tail. So once the replica is up, the rail raises the driver's pdh for about 28
ns, and while it does, the driver's park level is a copy of vcn made in the rail instead of vpark. vcn is on that
level when the source is released 14 ns later. Parking the driver for the whole of the rail's start starved vcp
instead (the note "Driver parked through the rail's start left vcp low").

| state | stray charge tt | ss_cold | ss_hot | ff_hot | commit |
|---|---|---|---|---|---|
| before | 60.2 pC | 60.1 pC | 59.1 pC | 58.7 pC | c7a5056 |
| source held alone | | | 24.3 pC | | not kept |
| source held, driver parked on vpark until release | 7.4 pC | 2.2 pC | 6.1 pC | 18.3 pC | not kept |
| as above, park released 10 ns after the hold | 3.3 pC | 0.03 pC | 2.8 pC | 12.5 pC | d8ff261 |
| as above, park level preset to a copy of vcn | 0.08 pC | 0.03 pC | 0.19 pC | 1.35 pC | 7d59e52 |
| driver parked on the preset only around the source's release | 0.05 pC | 0.03 pC | 0.10 pC | 0.08 pC | 8afca23 |

Every figure comes from `signoff sim signoff/ricsel.toml wakeup --corner CORNER`, the driver extracted and the other
blocks as schematics. A two-step release of the source (about 65% first, the rest 20 ns later) was also tried and
gave 20.4 pC at ff_hot, since vcn does not rise while the source is short of its full current. The row dark_wake
holds the stray charge to 10 pC.

The wake-up with data high now waits for the rail and the preset, 22.9 to 25.3 ns longer than before, and the
wake-up with data low is 18.2 to 25.8 ns longer.

| corner | wake_ns before | after | wake_low_ns before | after |
|---|---|---|---|---|
| tt | 54.95 | 79.68 | 64.82 | 85.01 |
| ss_cold | 65.82 | 89.89 | 75.75 | 94.75 |
| ss_hot | 67.07 | 92.38 | 79.32 | 97.50 |
| ff_hot | 49.86 | 72.77 | 52.69 | 78.47 |

These come from the same runs at c7a5056 and 8afca23.
