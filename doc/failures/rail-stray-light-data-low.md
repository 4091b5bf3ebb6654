# Stray light at a wake-up with data low

A channel woken with data held low lit its VCSEL at up to about 3.9 mA for some 35 ns, which put 58.7 to 60.2 pC
above the final zero level at the four corners. In an array whose channels are enabled by zone, that is light
outside the zone's frame.

Cause: until vrail is up the pre-amplifier holds sp and sn near vss, so neither switch of the steering pair
conducts, while the PMOS source, whose gate sits on the bias block's ibias, comes up within about 20 ns of the
release. The VCSEL then carries the source's one level until the rail has started.

Fix: the rail tells when its replica output has passed half of vdda (a comparator against the middle tap of its
target ladder, on the rail's own bias) and until then holds the driver's ibias at vddh through a new port. Holding
the source alone was not enough. The driver's vcn is made by a 50 uA branch on the same gate, so it sagged while the
source was held and then took some 40 ns to come up, and with vcn low the anode side's cascode starves the tail node
and the off switch takes part of the tail. So the rail also keeps the driver's pdh high for about 10 ns after the
hold is released, and while it does, the driver's park level is a copy of vcn made in the rail instead of vpark. vcn
and vcp then start near their own levels when the source comes up.

| state | stray charge tt | ss_cold | ss_hot | ff_hot | commit |
|---|---|---|---|---|---|
| before | 60.2 pC | 60.1 pC | 59.1 pC | 58.7 pC | c7a5056 |
| source held alone | | | 24.3 pC | | not kept |
| source held, driver parked on vpark until release | 7.4 pC | 2.2 pC | 6.1 pC | 18.3 pC | not kept |
| as above, park released 10 ns after the hold | 3.3 pC | 0.03 pC | 2.8 pC | 12.5 pC | d8ff261 |
| as above, park level preset to a copy of vcn | 0.08 pC | 0.03 pC | 0.19 pC | 1.35 pC | 7d59e52 |

Every figure comes from `signoff sim signoff/ricsel.toml wakeup --corner CORNER`, the driver extracted and the other
blocks as schematics. A two-step release of the source (about 65% first, the rest 20 ns later) was also tried and
gave 20.4 pC at ff_hot, since vcn does not rise while the source is short of its full current. The row dark_wake
holds the stray charge to 10 pC.

The wake-up with data high now waits for the rail, 7.7 to 12.8 ns longer than before, and the wake-up with data low
is up to 8.4 ns longer (ff_hot).

| corner | wake_ns before | after | wake_low_ns before | after |
|---|---|---|---|---|
| tt | 54.95 | 65.77 | 64.82 | 70.01 |
| ss_cold | 65.82 | 73.47 | 75.75 | 78.32 |
| ss_hot | 67.07 | 74.78 | 79.32 | 80.03 |
| ff_hot | 49.86 | 62.67 | 52.69 | 61.06 |

These come from the same runs at c7a5056 and 7d59e52.
