# RICSEL driver layout

The main driver, ricsel_driver, is drawn by one klayout.db script, layout/ricsel_driver.py, which `make layout` runs
to write build/layout/ricsel_driver.gds. Every device is a PCell of the kit's SG13_dev library, placed one at a time
from the size table at the top of the script. Wires and vias are straight rectangles written in the script. The
drawing matches the driver schematic of the sizes named "Driver sizes: tail 79 fingers under a 25 mV footer, for tail
headroom at ss_hot and the modulation window" (commit 5be4ca9), with its estimated wire loads removed. The later
sizes that give the feed-forward bias a diode of its own in place of its feed resistor and 3.7 pF plate, with 81
source fingers and a tail of 78 fingers of 9.9 um, are not drawn yet.

![ricsel_driver, capacitor plates hidden](layout.png)

The cell is 191.4 um by 93.5 um, 17,893 um2 against the 0.02 mm2 budget of the architecture's Budgets section. The
area is the figure ricsel_driver.area_um2 of `signoff run signoff/ricsel_driver.toml --only lock,drc,lvs,pex,faults
-j 2` on 2026-12-21, which passed DRC with no error, matched LVS, wrote the extracted netlist and caught the planted
fault.

## Floorplan

The rows stack from the vss bus at the bottom to the vddh bus at the top. Each row's lower and upper Metal2 bands
collect the sources or drains of every finger, and facing bands of neighbouring rows on the same net are joined by
Metal3 over their whole overlap.

| row | devices, left to right | fingers | finger width |
|---|---|---|---|
| footers | dummy, cross footer, tail footer, diode footer, tail footer, cross footer, dummy | 2, 15, 40, 5, 39, 15, 2 | 2.53 um, l 0.45 um, hv |
| tail | dummy, cross tail, tail, diode, tail, cross tail, dummy | 2, 15, 40, 5, 39, 15, 2 | 10 um, l 0.8 um, lv |
| steering pair | cross_n, switch_n, switch_p, cross_p | 2, 18, 18, 2 | 12, 10, 10, 12 um, l 0.13 um |
| NMOS cascodes | casc_n (anode), casc_p (dummy) | 10, 10 | 10 um, l 0.45 um |
| PMOS cascode | dummy, cascode, reference cascode, cascode, dummy | 2, 39, 4, 39, 2 | 5.1 um, l 0.4 um |
| PMOS source | dummy, feed-forward, source, reference, source, feed-forward, dummy | 2, 6, 39, 4, 39, 6, 2 | 6.5 um, l 0.6 um |

The tail and its diode take one row of 10 um fingers, as in the schematic, with the cross pair's tail at both ends.
Each footer stands under the part it feeds, one footer finger of 2.53 um under each tail or diode finger, so the
diode's footer is 5 of the tail's 84 footer fingers and matches them finger for finger (the schematic gives the same
widths in fingers of 10 um and 6.33 um). The cross pair stands beside the steering pair, each cross device next to the
switch that shares its gate. The small devices stand in a column at the left, each terminal wired on a thin Metal3
wire to a vertical Metal4 track of its net, and the two long bias resistors lie under the tracks. Every device that
sets a bias there keeps the schematic's finger width, because the extracted netlist is simulated finger by finger. The
six MIM capacitors sit on Metal5 and TopMetal1 over the devices, and each bottom plate lands on its own net's Metal4.

## Following the plan

- The tail and its diode share one row of fingers, the diode's five in the middle and dummies at both ends. The diode's
  footer sits in the middle of the same source bus as the tail's footers, and the cross tail's footers at its ends.
- The PMOS source, its four reference fingers in the middle and the feed-forward fingers at both ends share one row
  with dummies at both ends; the PMOS cascode and its reference cascode likewise.
- The steering pair, the cross pair and the NMOS cascodes are mirrored about the pair's axis. The anode's cascode
  drains and the dummy's have the same band and the same stub beside the row. The cross devices' drains cross to the
  other side over the pair, one on Metal3 and one on Metal4, the same length each.
- The anode rises straight from the anode-side cascode's drains into the PMOS cascode's drains on a Metal3 sheet that
  crosses the 3.4 um gap between the two rows. The anode pin sits on that sheet. The feed-forward drains reach the
  PMOS cascode's anode band at its ends.
- The feed-forward gates meet on Metal2 through the middle of the PMOS source row, between its bands, so they do not
  run beside the anode.
- Every port of the subcircuit is labelled on metal in the top cell (pdlb, which the driver does not use, on a short
  track of its own).

## Supplies and current density

The kit's technology LEF gives 1 mA/um for Metal1, 2 mA/um for Metal2 to Metal5 and 0.4 mA for each via cut. Each
wire that carries the anode, vddh or vss current holds 8 mA with margin.

| wire | layers and width | holds | carries |
|---|---|---|---|
| vss bus | Metal2, Metal3, Metal4, 5 um each | 30 mA | tail 3.16 mA, cross tail 1.2 mA, diode and bias 0.3 mA |
| vddh bus | Metal2, Metal3, Metal4, 5 um each | 30 mA | source, reference and feed-forward 4.85 mA, dummy up to 3.3 mA |
| anode sheet | Metal3, 7.8 um wide | 15.6 mA | up to 4.65 mA |
| PMOS cascode drain band | Metal2, Metal3, Metal4, 1.9 um each | 11.4 mA | at most 2.3 mA on either side of the sheet |
| feed-forward drain | Metal2 1.9 um, Metal3 5.4 um | 3.8 mA | 0.38 mA a side, 0.3 mA more at the edge |
| tail drains to the pair | Metal3, 6.2 um and 5.0 um | 12 mA, 10 mA | 1.6 mA each |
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
| vss bus under the footer row | 134 um long; Metal2 5.9 um, Metal3 7.4 um, Metal4 5 um | 0.64 ohm | 4.56 mA | 62 uV, tail sources low |
| footer strips, Via1 | 2 cuts a strip, 40 uA a finger | 4.5 ohm a strip | | 65 uV, tail sources high |
| tail row strips, Via1 | 6 cuts a strip | 1.5 ohm a strip | | 10 uV, tail sources high |
| all three | | | | 12 uV, tail sources high |
| PMOS source on the vddh bus | 97 um long; Metal2 7 um, Metal3 and Metal4 25.6 um | 0.15 ohm | 4.85 mA, dummy 0 or 3.3 mA | 31 uV, source fingers low, either dummy current |

The three tail terms sum to 12 uV, 0.02% of modulation or 0.004 ohm effective on the 3.16 mA tail, against the
0.1 ohm (0.5% of modulation) that the architecture allows. Should the strip terms not cancel the bus term as computed,
their magnitudes add to 0.14 mV, 0.18 to 0.27% of modulation or 0.043 ohm. The PMOS source's 31 uV is 0.02% of the
source current at a gm/I of 5 to 8 per volt. The cross tail's current enters the bus at the row's ends; its part that
crosses the row to the pin tilts the bus evenly, which the diode at the centre of the tail's fingers does not see.

## Extracted results

| figure | extracted | schematic | limit | run |
|---|---|---|---|---|
| anode capacitance, VCSEL included, tt | 1.092 pF | 1.106 pF | 1.70 pF extracted | `signoff sim signoff/ricsel.toml anode --corner tt -j 2`, 2026-12-21 |
| anode capacitance, VCSEL included, ss_hot | 1.175 pF | 1.205 pF | 1.70 pF extracted | the same with `--corner ss_hot`, 2026-12-21 |
| wiring on the anode | 115 fF | | | extracted netlist of the signoff run above |

The schematic figures come from the same bench with the driver's schematic in place of its layout. The extracted anode
is lower than the schematic's because the extraction gives the drains their drawn junction areas.

The wiring capacitance of the extracted netlist shows the mirrored halves alike:

| net pair | wiring |
|---|---|
| drain_n, drain_p | 38.6 fF, 42.4 fF (drain_p also reaches the feed-forward capacitor) |
| sn, sp | 19.7 fF, 19.8 fF |
| out, dummy | 115 fF, 59.5 fF (the anode also meets the PMOS cascode's drain band and the feed-forward drains) |
| tail | 144 fF |

The driver bench of the locked row driver_modulation, which lives with the driver's schematic, gave on the extracted
driver and on its schematic (`signoff sim` of the driver configuration with the bench, `-j 2`, 2026-12-21):

| corner | modulation, extracted | modulation, schematic | one level, extracted and schematic | rise, fall extracted | rise, fall schematic |
|---|---|---|---|---|---|
| tt | 3.235 mA | 3.237 mA | 4.647 mA, 4.646 mA | 95 ps, 65 ps | 86 ps, 62 ps |
| ss_hot | 3.090 mA | 3.092 mA | 4.572 mA, 4.571 mA | 102 ps, 71 ps | 92 ps, 68 ps |
| ff_hot | 3.365 mA | 3.368 mA | 4.698 mA, 4.697 mA | 97 ps, 71 ps | 89 ps, 68 ps |
