# Pre-amplifier loads short of saturation headroom

The design review (case R1) asks for at least 50 mV of VDS less Vdsat on the hv loads over the PRBS pattern at every corner. The first cut ran the loads in triode on purpose, at 31 uA/um with vrail near 2.2 V, to get gain out of a narrow load. The whole-circuit bench at tt gave -174 mV, and a block bench with the driver as load gave -244 mV at ss_hot.

## Cause

The least headroom is at the top of the swing, not at the bottom. There the load carries little current and its source is highest, so VDS is least. The model's saturation voltage does not fall below about 4 kT/q however little the load carries: 0.13 V at 85 C and 0.10 V at -20 C, and 0.17 V at the 1.6 uA/um left at the top when the pair steers at 400 mVppd. Lower on the swing the load has more margin, because its VDS grows faster than its saturation voltage.

With the drain on vdda, the budget at ss_hot is then

| item | volts |
|---|---|
| crossings at the window floor, set by the modulation tail | 0.80 |
| upper half of a 500 mVppd eye, a follower rises more than it falls | 0.125 to 0.15 |
| load saturation voltage at the top | 0.13 to 0.17 |
| required margin | 0.05 |
| total, against vdda 1.14 V | 1.105 to 1.17 |

Only the ideal end of each row fits. Peaking overshoots the top of the swing and takes a further 10 to 20 mV, and the crossings cannot move lower because the modulation tail keeps only 56 mV at 0.80 V.

## What we tried

We widened the loads to low density so that their source sits near vrail less one threshold. A series resistor between each load source and its output carries the swing, and the rail target became 0.7 of vdda. The replica copies all of it at one tenth. A block bench with the input buffer, rail and driver, PRBS7 at 400 mVppd at the pins, at ss_hot:

| change | least headroom | eye at centre | edges 20-80 |
|---|---|---|---|
| first cut, 80 um loads in triode | -244 mV | 596 mVppd | 62 ps |
| loads 320 um, nothing else | -51 mV | 366 mVppd | 39 ps |
| 320 um, 33 ohm series, gate 113 ohm | -80 mV | 573 mVppd | 61 ps |
| 480 um, 33 ohm series, gate 74 ohm | -21 mV | 524 mVppd | 55 ps |
| 480 um, 33 ohm series, gate 37 ohm (revision) | -5 mV | 524 mVppd | 60 ps |
| as revision, 15 ohm series | +21 mV | 408 mVppd | 44 ps |
| as revision, 41 ohm series | -25 mV | 570 mVppd | 66 ps |
| as revision, pair 140 um | +4 mV | 539 mVppd | 68 ps |
| as revision, loads 640 um | +7 mV | 497 mVppd | 57 ps |
| as revision, tail 6 mA | -36 mV | 550 mVppd | 59 ps |
| first cut with load and replica drains on vddh | +1785 mV | 644 mVppd | 55 ps |

Every step on vdda trades 0.2 to 0.4 mV of headroom for each mVppd of eye at ss_hot. Peaking costs headroom too, so the revision keeps the gate resistor near 1/gm and the load is now a level-shifting follower more than an active inductor.

## Result

| corner | least headroom, first cut / revision | crossings | eye at centre | edges | vrail | VCSEL modulation |
|---|---|---|---|---|---|---|
| tt | -173 / +43 mV | 0.912 / 0.840 V | 586 / 500 mVppd | 56 / 54 ps | 2.210 / 1.906 V | 3.18 / 3.01 mA |
| ss_cold | -159 / +39 mV | 0.877 / 0.804 V | 678 / 603 mVppd | 54 / 57 ps | 2.202 / 1.935 V | 3.02 / 2.89 mA |
| ss_hot | -244 / -5 mV | 0.862 / 0.797 V | 596 / 524 mVppd | 62 / 60 ps | 2.284 / 1.925 V | 2.93 / 2.79 mA |
| ff_hot | -200 / +42 mV | 0.953 / 0.880 V | 476 / 376 mVppd | 57 / 52 ps | 2.232 / 1.873 V | 3.05 / 2.70 mA |

At 800 mVppd at the pins the revision gives +37, +32, -12 and +35 mV. Rail phase margin stays at 69 to 72 degrees, vrail and the output common mode settle in 31 to 39 ns, the pre-amplifier draws 4.70 to 5.11 mA, and it leaks less than 10 pA asleep at ff_hot. At pd release the tail pulls sp and sn to ground before vrail rises, and the wider load gates drag vrail to -83 mV at ff_hot, so the rail pull-up sees 3.57 V from drain to gate against vddh 3.465 V (3.52 V in the first cut).

With the loads on vdda the headroom cannot reach 50 mV at ss_hot while the crossings stay at 0.80 V and the eye at 500 mVppd. The best we found is -5 mV. The revision also pays in swing at tt and ff_hot, and the VCSEL modulation falls 5% at tt and 11% at ff_hot on the block bench, so we do not take it as it stands. Moving the load and replica drains to vddh holds 1.8 V of headroom and more swing at every corner, for about 10.5 mW more at typical and a vddh port on the pre-amplifier.
