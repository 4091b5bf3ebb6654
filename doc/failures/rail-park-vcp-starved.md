# Driver parked through the rail's start left vcp low

The first source hold kept the driver's pdh high from the release until about 10 ns after the source was released,
about 60 ns in all, so that vcn stayed on its park level. With the rail's bias up and the driver's tails running,
that cut vcp's pull-up while its sink still drew 50 uA, and the weak vcp park switch held it only near 1.05 V at
ss_hot. vcp, decoupled with 6 pF to vddh, then took some 200 ns to climb back to 1.48 V. When the prbs pattern was
measured, 130 ns after release, vcp was still 0.25 V low, and at ss_hot the rise time read 114.3 ps against
105.2 ps before (fall 83.0 against 74.6 ps) and the supply ripple figure 118.2 uA against 105.9 uA, because the one
level was still drifting (`signoff sim signoff/ricsel.toml prbs` and `ripple --corner ss_hot` at commits 7d59e52
and c7a5056, the driver extracted).

Cause: the driver has one pdh for its vcn park, its vcp park and the switch of vcp's replica branch, so parking vcn
awake starves vcp.

Fix: the driver stays unparked while the rail starts, and vcn sags meanwhile. Once the replica is up, park takes
vcn to the preset level for about 14 ns, the source is released, and park falls about 14 ns later. vcp now droops
only during that window, by about 0.1 V.
