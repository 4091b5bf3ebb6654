# RICSEL driver layout

The main driver, ricsel_driver, is drawn by one klayout.db script, layout/ricsel_driver.py, which `make layout` runs
to write build/layout/ricsel_driver.gds. Every device is a PCell of the kit's SG13_dev library, placed one at a time
from the size table at the top of the script. Wires and vias are straight rectangles written in the script. The
drawing matches the driver schematic of the final sizes, named "Driver: tail 80 fingers, source 80 fingers,
feed-forward bias decoupled to vddh" (commit f05b819 on main), with its estimated wire loads removed. Those sizes give
the tail 80 fingers of 9.9 um, the PMOS source and its cascode 80 fingers each, and the feed-forward bias a diode of
its own, fed by a sink that mirrors the tail's diode, with a 3.7 pF plate from that bias to vddh.

![ricsel_driver, capacitor plates hidden](layout.png)

The cell is 195.1 um by 100.0 um, 19,512 um2 against the 0.02 mm2 budget of the architecture's Budgets section. The
area is the figure ricsel_driver.area_um2 of `signoff run signoff/ricsel_driver.toml -j 2` on 2026-12-21, which
passed DRC with no error, matched LVS (46 devices and 13 ports), wrote the extracted netlist, held the row
driver_modulation and caught the planted fault. The park level vpark, on which the park switches of vcn and vcp and
the feed-forward shield's gate now sit, has a track and a pin of its own beside vdda, which made the cell 0.6 um wider
(the note "Driver: cascode gates parked to 0 V without vdda"). The two tail fingers more had made the cell 2.4 um
wider than the drawing of the earlier sizes, and the feed-forward bias plate took room over the source row without
widening it.

## Floorplan

The rows stack from the vss bus at the bottom to the vddh bus at the top. Each row's lower and upper Metal2 bands
collect the sources or drains of every finger, and facing bands of neighbouring rows on the same net are joined by
Metal3 over their whole overlap.

| row | devices, left to right | fingers | finger width |
|---|---|---|---|
| footers | dummy, cross footer, tail footer, sink footer, diode footer, tail footer, cross footer, dummy | 2, 15, 38, 5, 5, 42, 15, 2 | 2.5 um under the tail, 2.53 um under the others, l 0.45 um, hv |
| tail | dummy, cross tail, tail, feed-forward sink, diode, tail, cross tail, dummy | 2, 15, 38, 5, 5, 42, 15, 2 | 9.9 um for the tail and its dummies, 10 um for the others, l 0.8 um, lv |
| steering pair | cross_n, switch_n, switch_p, cross_p | 2, 18, 18, 2 | 12, 10, 10, 12 um, l 0.13 um |
| NMOS cascodes | casc_n (anode), casc_p (dummy) | 10, 10 | 10 um, l 0.45 um |
| PMOS cascode | dummy, cascode, reference cascode, cascode, dummy | 2, 40, 4, 40, 2 | 5.1 um, l 0.4 um |
| PMOS source | dummy, feed-forward, feed-forward diode, source, reference, source, feed-forward diode, feed-forward, dummy | 2, 6, 2, 40, 4, 40, 2, 6, 2 | 6.5 um, l 0.6 um |

The tail, its diode and the feed-forward sink take one row of fingers in the schematic's widths, with the cross pair's
tail at both ends. The sink is a copy of the diode and stands beside it, to its left. The tail is split 38 and 42
fingers so that the diode's centre lies within a quarter finger of the centroid of the tail's fingers. Each footer
stands under the part it feeds, one footer finger under each tail, sink or diode finger. The tail's footer is 200 um
in 80 fingers of 2.5 um and the diode's and the sink's are 12.66 um in 5 fingers of 2.53 um, the widths the schematic
gives in other fingers. The cross pair stands beside the steering pair, each cross device next to the switch that
shares its gate.

The feed-forward diode stands at the PMOS source's density in two halves of two fingers, each between the
feed-forward fingers it sets and the source, symmetric about the reference. Its gate joins its drain on Metal3 in
each half, and the halves meet on a Metal2 lane through the middle of the source row, which runs on to the bias track
at the left and to the feed-forward gate resistor at the right. The shield, a single 10 um finger for which the side
column had no room, stands over the left end of the tail row. The sink's drain reaches the shield's source on Metal4
along the tail's drain band, away from the diode's drain, which leaves to the right.

The small devices stand in a column at the left, each terminal wired on a thin Metal3 wire to a vertical Metal4 track
of its net, and the two long bias resistors lie under the tracks. The feed-forward park switch shares a well there
with the other PMOS park switch. Every device that sets a bias there keeps the schematic's finger width, because the
extracted netlist is simulated finger by finger. The six MIM capacitors sit on Metal5 and TopMetal1 over the devices,
and each bottom plate lands on its own net's Metal4. The feed-forward bias plate, 50 um square, hangs from the vddh
bus at the top right, right of the dummy's plate and over the right half of the PMOS rows, in the place the earlier
drawings kept for it. Its bottom plate lands on the vddh bus; its top plate reaches the feed-forward bias rail on
Metal4 right of the source row through a via stack just below the plate.

## Following the plan

- The tail and its diode share one row of fingers, the diode's five near the middle with the sink's five beside them and
  dummies at both ends. The diode's and the sink's footers sit in the middle of the same source bus as the tail's
  footers, and the cross tail's footers at its ends.
- The PMOS source, its four reference fingers in the middle, the feed-forward diode's halves and the feed-forward
  fingers at both ends share one row with dummies at both ends; the PMOS cascode and its reference cascode likewise.
- The steering pair, the cross pair and the NMOS cascodes are mirrored about the pair's axis. The anode's cascode
  drains and the dummy's have the same band and the same stub beside the row. The cross devices' drains cross to the
  other side over the pair, one on Metal3 and one on Metal4, the same length each.
- The anode rises straight from the anode-side cascode's drains into the PMOS cascode's drains on a Metal3 sheet that
  crosses the 3.4 um gap between the two rows. The anode pin sits on that sheet. The feed-forward drains reach the
  PMOS cascode's anode band at its ends.
- The feed-forward gates meet on Metal2 through the middle of the PMOS source row, between its bands, so they do not
  run beside the anode. The feed-forward bias lane runs beside them, on the side away from the vddh band.
- The left half of the tail ends under the edge of the steering pair, so its drains reach the pair's tail band on a
  Metal3 sheet of their own; the right half's drains rise straight into the band.
- Every port of the subcircuit is labelled on metal in the top cell (pdlb and vdda, which the driver does not use,
  each on a short track of its own).

## Supplies and current density

The kit's technology LEF gives 1 mA/um for Metal1, 2 mA/um for Metal2 to Metal5 and 0.4 mA for each via cut. Each
wire that carries the anode, vddh or vss current holds 8 mA with margin.

| wire | layers and width | holds | carries |
|---|---|---|---|
| vss bus | Metal2, Metal3, Metal4, 5 um each | 30 mA | tail 3.17 mA, cross tail 1.2 mA, diode, sink and bias 0.5 mA |
| vddh bus | Metal2, Metal3, Metal4, 5 um each | 30 mA | source, reference, feed-forward and its diode 5.0 mA, dummy up to 3.3 mA |
| anode sheet | Metal3, 7.8 um wide | 15.6 mA | up to 4.65 mA |
| PMOS cascode drain band | Metal2, Metal3, Metal4, 1.9 um each | 11.4 mA | at most 2.3 mA on either side of the sheet |
| feed-forward drain | Metal2 1.9 um, Metal3 5.4 um | 3.8 mA | 0.3 mA a side, 0.3 mA more at the edge |
| tail drains to the pair | Metal3, 3.9 um left and 4.4 um right; 12 Via2 cuts on the pair's band at the left | 7.7 mA, 8.9 mA; 4.8 mA | 1.51 mA, 1.66 mA |
| PMOS source sheet to the vddh bus | Metal3 and Metal4, five columns 6.4 to 28 um wide | over 12 mA each | 5.0 mA in all |
| cross node | Metal2, 3 um | 6 mA | 1.2 mA |
| dummy resistor feed | Metal4, 2.5 um | 5 mA | up to 3.3 mA |

## Source bus resistances

The modulation tail is a mirror of its diode, so a difference between the diode's source potential and the tail
fingers' mean source potential moves the modulation at gm/I, 1.3 to 2% per millivolt (the architecture's DC chain
section), and the PMOS source's vddh feed does the same to the mean current. We computed the drops from the drawn
geometry and the kit's typical sheet resistances: 0.088 ohm/sq for Metal2 to Metal5 and 9 ohm a Via1 to Via4 cut (the
kit's interconnect technology description, typical corner; its Magic extraction rules give the same typical values and
0.103 ohm/sq and 20 ohm in their high corner). Capacitance-only extraction does not see any of this.

The footers' sources sit on the vss bus along the whole footer row, the diode's footer at the centre, and each
footer's drain joins its own tail or diode fingers straight above on a Metal3 sheet, so the tail's source node and the
diode's carry no current sideways. What is left is the drop along the vss bus under the row, taken with the pin at the
bus's left end, which is the worse case, and the Via1 cuts of the footers' strips: a strip between two fingers carries
both, and the diode's five-finger footer has more strips at its ends, so its mean strip drop is lower.

| path | drawn | R | I | error at the diode against the tail's mean |
|---|---|---|---|---|
| vss bus under the footer row | 140 um long; Metal2 5.9 um, Metal3 7.4 um, Metal4 5 um | 0.67 ohm | 4.69 mA | 76 uV, tail sources low |
| footer strips, Via1 | 2 cuts a strip, 40 uA a finger | 4.5 ohm a strip | | 58 uV, tail sources high |
| tail row strips, Via1 | 6 cuts a strip | 1.5 ohm a strip | | 9 uV, tail sources high |
| all three | | | | 9 uV, tail sources low |
| PMOS source on the vddh bus | 106 um long; Metal2 7 um, Metal3 and Metal4 32 um in five columns | 0.13 ohm | 5.05 mA, dummy 0 or 3.3 mA | 24 to 28 uV, source fingers low, either dummy current |

We computed these drops on the drawing of the earlier sizes, 78 tail fingers and 81 source fingers. The final sizes
lengthen the footer row by 2.4 um and add 2.6% to the tail's current, and take one finger and 1% of the current from
the PMOS source, so each term moves by a few percent and no conclusion below changes.

The three tail terms sum to 9 uV, 0.01 to 0.02% of modulation or 0.003 ohm effective on the 3.09 mA tail, against the
0.1 ohm (0.5% of modulation) that the architecture allows. Should the strip terms not cancel the bus term as computed,
their magnitudes add to 0.14 mV, 0.19 to 0.29% of modulation or 0.046 ohm. The PMOS source's 28 uV at most is 0.02%
of the source current at a gm/I of 5 to 8 per volt. The cross tail's current enters the bus at the row's ends; its
part that crosses the row to the pin tilts the bus evenly, which the diode near the centroid of the tail's fingers
does not see.

The feed-forward mirrors see the same drops. The sink's sources sit 82 uV below the diode's, so it carries 0.1 to
0.16% more than the diode, and the feed-forward fingers' sources sit 61 to 67 uV below their diode's, 0.3 to 0.5% less
current at a gm/I of 5 to 8 per volt. Both are small against the spread of the feed-forward's own DC.

## Extracted results

| figure | extracted | schematic | limit | run |
|---|---|---|---|---|
| anode capacitance, VCSEL included, tt | 1.096 pF | 1.109 pF | 1.70 pF extracted | `signoff sim signoff/ricsel.toml anode --corner tt,ss_hot -j 2`, 2026-12-21, and the same with `--schematic` |
| anode capacitance, VCSEL included, ss_hot | 1.181 pF | 1.209 pF | 1.70 pF extracted | the same runs |
| wiring on the anode | 120 fF | | | extracted netlist of the signoff run above |

The schematic figures come from the same bench with the driver's schematic in place of its layout. The extracted anode
is lower than the schematic's because the extraction gives the drains their drawn junction areas.

The wiring capacitance of the extracted netlist shows the mirrored halves alike:

| net pair | wiring |
|---|---|
| drain_n, drain_p | 38.5 fF, 42.4 fF (drain_p also reaches the feed-forward capacitor) |
| sn, sp | 19.5 fF, 19.7 fF |
| out, dummy | 120 fF, 59.6 fF (the anode also meets the PMOS cascode's drain band and the feed-forward drains) |
| tail | 147 fF |

The driver bench of the locked row driver_modulation, which lives with the driver's schematic on main (commit
430bf70), gave on the extracted driver and on its schematic (`signoff sim signoff/ricsel_driver.toml driver --corner
tt,ss_hot,ff_hot -j 3`, and the same with `--schematic`, 2026-12-21, each from a copy of this branch with that bench
added):

| corner | modulation, extracted | modulation, schematic | one level, extracted and schematic | rise, fall extracted | rise, fall schematic |
|---|---|---|---|---|---|
| tt | 3.221 mA | 3.223 mA | 4.569 mA, 4.568 mA | 97 ps, 66 ps | 88 ps, 62 ps |
| ss_hot | 3.081 mA | 3.082 mA | 4.410 mA, 4.407 mA | 105 ps, 72 ps | 94 ps, 69 ps |
| ff_hot | 3.352 mA | 3.355 mA | 4.627 mA, 4.625 mA | 99 ps, 72 ps | 90 ps, 68 ps |

The drawing adds 9 to 10 ps to the rising edge and 3 to 4 ps to the falling one, as the drawings of the earlier sizes
did.
