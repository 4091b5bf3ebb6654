# Array: the static victim follows the common cathode's ring, which the supply wires prolong

The static victim at ss_hot, with the package as committed (`signoff sim array/ricsel_array.toml array_victim --corner ss_hot`,
commit 9785953), moves channel 1's held one 176.7 uA and its held zero 161.1 uA against the 100 uA crosstalk budget,
with 24.4 mV pp on the die's vddh less vss. With the common cathode's wire at 1 pH (`--at cathode_inductance=1p`) it
moves 31.2 and 59.9 uA, with 24.9 mV pp on the die. The cathode therefore carries most of the movement, and the
question here is what the die's supply path adds and whether the die can take it back.

Every figure in this note comes from `signoff sim` on the static victim at ss_hot, from the deck of the project or
from a scratch copy of it, with the driver simulated from its drawn layout and extracted for capacitance only and
the other blocks and the decoupling as schematics, each on one thread.

## Diagnosis

We shrank one path of the package at a time in a scratch copy of the package, whose subcircuit takes each path's
inductance as a parameter and keeps each wire's resistance. The scratch deck is the victim's deck with that package
and with the die's vdda and v(cathode) saved. The post-processing is the project's (`python3 -m ricsel.array victim`).
Commit 9785953, ss_hot:

| common cathode | path shrunk | held one | held zero | die's vddh less vss | die's vdda less vss | die's vss | cathode |
|---|---|---|---|---|---|---|---|
| 1 pH | none (the project's deck) | 31.2 uA | 59.9 uA | 24.9 mV | | | |
| 1 pH | vdda wire to 1 pH | 40.7 uA | 60.1 uA | 25.6 mV | 37.4 mV | 37.4 mV | 2.7 mV |
| 1 pH | vddh and vss wires to 1 pH | 27.3 uA | 52.6 uA | 1.6 mV | 14.4 mV | 0.8 mV | 2.6 mV |
| 0.5 nH | none (the project's deck) | 176.7 uA | 161.1 uA | 24.4 mV | | | |
| 0.5 nH | vdda wire to 1 pH | 191.6 uA | 157.2 uA | 24.4 mV | 45.1 mV | 45.4 mV | 162.8 mV |
| 0.5 nH | vddh and vss wires to 10 pH | 71.6 uA | 102.8 uA | 2.3 mV | 15.0 mV | 1.5 mV | 157.8 mV |

The rail voltages are peak to peak over the 128 measured bits. With the cathode at 0.5 nH, the vddh and vss wires at
1 pH and at 2 pH stopped ngspice with a time step too small at 122.35 ns, the first data edge, so that row uses
10 pH, still 25 times below the pair's 0.25 nH.

We read channel 1's current at the bit centres that ricsel.array uses (its eye phase, 186 to 192 ps after each bit's
start) and split the movement of each held level:

| common cathode | path shrunk | held one, linear drift over its 61 bits | held one, rest | held zero, its first settled bit below the median | held zero from its ninth bit |
|---|---|---|---|---|---|
| 1 pH | none | 25.3 uA | 12.3 uA | 50 uA | 24.3 uA |
| 1 pH | vdda wire | 25.2 uA | 19.8 uA | 52 uA | 21.2 uA |
| 1 pH | vddh and vss wires | 24.5 uA | 6.7 uA | 50 uA | 10.9 uA |
| 0.5 nH | none | 23.4 uA | 171.6 uA | 93 uA | 118.4 uA |

With the cathode at 1 pH the victim's figure is mostly the channel's own and not crosstalk. The held one rises
steadily by about 25 uA over its 20 ns in every variant. It has been held since the release at 2 ns, so this is the
channel still settling 122 ns after its wake-up, and a slow node such as vcp, which the note "VCSEL levels follow vddh
ripple" saw rising by millivolts between 150 and 300 ns, would give it. We did not probe the node. The held zero's
first settled bit, after 64 bits of one, sits 50 uA below the rest in every variant, and the next four bits climb back
(-30, -28, -11 and -6 uA), so the zero's figure is the tail of the channel's own falling edge after a long one. What
the supply path adds at 1 pH is small. The vddh and vss wires add about 6 uA to the one and 13 uA to the zero's later
bits. Their current bounces the die's vss against the bench, and the vdda wire holds the die's vdda to the bench, so
the bounce appears across the die's vdda and vss. Shrinking the vdda wire only ties vdda harder to the bench, and the
one moves more.

With the cathode at 0.5 nH the supply path adds much more: the vddh and vss wires add 105 uA to the held one and
58 uA to the held zero, and the vdda wire again adds nothing. The held one's bit-centre samples follow the cathode's
voltage at the same instants (correlation -0.97, about -6 uA/mV with the die's vss also in the fit). The cathode
bounces about 160 mV pp whether or not the supply wires are shrunk, but at the bit centres it moves 28.8 mV pp with
the package's supply wires and 18.2 mV pp with them at 10 pH. The cathode's ring closes through the VCSELs' 850 fF
and the anodes' capacitance to the die, and the die returns that current to the bench through its supply wires, so
the supply wires lengthen the ring's loop and leave more of it at the bit centres. The die's vddh less vss is not
what moves the victim. With the cathode at 1 pH the die's vss bounced 37 mV pp and the victim's rest was 12 to
20 uA.

## Attempts

Each attempt is a change on the die at commit 9785953, judged on the project's victim deck at ss_hot with the
package as committed and with `--at cathode_inductance=1p`.

| attempt | change | area | held one, 0.5 nH | held zero, 0.5 nH | die's vddh less vss, 0.5 nH | held one, 1 pH | held zero, 1 pH |
|---|---|---|---|---|---|---|---|
| none | | | 176.7 uA | 161.1 uA | 24.4 mV | 31.2 uA | 59.9 uA |
| 1 | vdda decoupling, four MIM units of 60 um by 60 um, each behind 19 ohm of rsil (21.6 pF, 4.8 ohm) | 0.0144 mm2 | 165.4 uA | 164.5 uA | 24.0 mV | 27.7 uA | 57.9 uA |
| 2 | two undamped MIM units of 75 um by 75 um across vddh and vss beside the damped nine (16.8 pF) | 0.0113 mm2 | 179.8 uA | 159.2 uA | 19.6 mV | 34.7 uA | 56.7 uA |
| 3 | vdda decoupling, eight units as in attempt 1, each behind 27 ohm (43.2 pF, 3.4 ohm) | 0.0288 mm2 | 163.8 uA | 164.2 uA | 24.3 mV | 27.5 uA | 56.2 uA |

Attempt 1 moves the vdda wire's ring from about 4.6 GHz to about 1.5 GHz and damps it, so the die's vdda follows its
vss above that. With the cathode at 1 pH it takes back most of the supply's share: the one's movement beside its
drift fell from 12.3 to 7.5 uA and the zero's from its ninth bit from 24.3 to 14.9 uA, near the 6.7 and 10.9 uA left
with the vddh and vss wires shrunk. The figures themselves moved only from 31.2 and 59.9 uA to 27.7 and 57.9 uA,
since the drift and the zero's tail stay. With the package as committed the one dropped 11.3 uA and the zero rose
3.4 uA, so victim_ua fell from 176.7 to 165.4 uA. Its MIM takes 0.0144 mm2, so the array's decoupling grows from
0.051 to 0.065 mm2 of the 0.25 mm2. A thin-oxide MOS capacitor was not used: a scratch
deck of one sg13_lv_nmos with 1.2 V across its gate gave 12.4 fF/um2 at 1 GHz and 135 pA/um2 of gate current at ss_hot,
3.4 nA/um2 at ff_hot, so even 10 pF would draw about 3 uA asleep against the array's 2 uA. Switching it off in sleep
would need a footer whose turn-on draws the capacitor's whole charge from vdda at the release.

Attempt 2 ties vddh to vss with about 1 ohm at 5 GHz instead of the damped units' 2.6 ohm, so that the two pairs of
wires share the cathode ring's return. The die's supply moved 20% less and the victim did not move, as the diagnosis
says: the ring's return runs through both pairs of wires in parallel already, and the die's vddh less vss is not what
the victim reads.

Attempt 3 doubles attempt 1, so that vdda follows vss from about 1 GHz up. It gained 1.6 uA on the one over attempt 1
at 0.5 nH and 0.2 to 1.7 uA at 1 pH, for twice the area, so attempt 1's size already takes what vdda decoupling can.

We keep attempt 1 (commit ba6c6dc, whose circuit is commit 9785953 with attempt 1, on which these runs were made).
The array bench at ss_hot (`signoff sim signoff/ricsel4.toml array --corner ss_hot`) kept every row as it stood:

| figure | ss_hot, 9785953 | ss_hot, with attempt 1 | ff_hot, with attempt 1 |
|---|---|---|---|
| pattern_errors | 0 | 0 | 0 |
| imod_min_ma, imod_max_ma | 3.087, 3.189 mA | 3.086, 3.195 mA | 3.254, 3.373 mA |
| imean_min_ma, imean_max_ma | 2.822, 2.980 mA | 2.822, 2.981 mA | 2.926, 3.078 mA |
| disturb_ua | 52.1 uA | 52.2 uA | 38.1 uA |
| pd_wake_ns, pd_stray_pc | 128.4 ns, 2.91 pC | 128.4 ns, 2.91 pC | 78.9 ns, 0.07 pC |
| enable_wake_ns, enable_stray_pc | 74.8 ns, 0.29 pC | 74.8 ns, 0.29 pC | 61.5 ns, 0.10 pC |
| power_mw | 127.4 mW | 127.4 mW | 150.4 mW |
| die's vddh less vss | 31.0 mV | 30.0 mV | 27.0 mV |

The least modulation at ss_hot lost 1.1 uA and still misses its 3.135 mA, as before. Every other row is met at both
corners. The array bench at ff_hot without attempt 1 was not rerun. sleep4 at ff_hot
(`signoff sim signoff/ricsel4.toml sleep4 --corner ff_hot`) drew 0.105 uA with attempt 1, since the MIM units pass
no current.

## Where this leaves the row

On the die the victim has come down to 165.4 uA at ss_hot with the package as committed, and the rest is not the
die's to take back. About 105 uA of it is the cathode's ring prolonged by the vddh and vss wires. Decoupling on the die
barely shortens that ring, since its current returns to the bench through the die's wires whatever the die carries
between its rails, and the vdda wire that attempt 1 adds to the return is one wire beside four. Below that
sit the channel's own drift of the held one (about 25 uA) and the tail of its falling edge after a long one
(about 50 uA on the zero's first settled bit), which the victim bench reads as movement even with the
cathode's, vddh's and vss's wires at 1 pH. The package's requirement on the cathode, from the sweep of `make array`,
and the driver's slow node behind the drift and the tail are the levers left. We did not probe that node.
