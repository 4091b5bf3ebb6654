# RICSEL driver layout

The main driver, ricsel_driver, is drawn by one klayout.db script, layout/ricsel_driver.py, which `make layout` runs
to write build/layout/ricsel_driver.gds. Every device is a PCell of the kit's SG13_dev library, placed one at a time
from the size table at the top of the script. Wires and vias are straight rectangles written in the script. The
drawing matches the driver schematic of the sizes named "Driver sizes: long hv modulation tail, wider steering pair,
source gates decoupled to vddh", with its estimated wire loads removed. The later sizes with a degenerated lv tail,
a cross pair on the inputs and feed-forward fingers are not drawn yet.

![ricsel_driver, capacitor plates hidden](layout.png)

The cell is 154.4 um by 126.0 um, 19,452 um2 against the 0.02 mm2 budget of the architecture's Budgets section. The
area is the figure ricsel_driver.area_um2 of `signoff run signoff/ricsel_driver.toml --only lock,drc,lvs,pex,lef -j 2`
on 2026-12-20, which passed DRC with no error, matched LVS and wrote the extracted netlist.

## Floorplan

The rows stack from the vss bus at the bottom to the vddh bus at the top. Each row's lower and upper Metal2 bands
collect the sources or drains of every finger, and facing bands of neighbouring rows on the same net are joined by
Metal3 over their whole overlap.

| row | devices, left to right | fingers | finger width |
|---|---|---|---|
| tail 1 | dummy, tail, diode, tail, dummy | 2, 18, 2, 17, 2 | 20 um, l 2 um |
| tail 2 | dummy, tail, diode, tail, dummy | 2, 17, 2, 17, 2 | 20 um |
| tail 3 | dummy, tail, diode, tail, dummy | 2, 17, 2, 17, 2 | 20 um |
| steering pair | switch_n, switch_p | 24, 24 | 10 um, l 0.13 um |
| NMOS cascodes | casc_n (anode), casc_p (dummy) | 20, 20 | 10 um |
| PMOS cascode | dummy, cascode, reference cascode, cascode, dummy | 2, 47, 4, 46, 2 | 3.4 um |
| PMOS source | dummy, source, reference, source, dummy | 2, 47, 4, 46, 2 | 6.5 um |

The tail and its diode are drawn at 20 um a finger, so the 103 tail fingers and 6 diode fingers (2060 um and 120 um
at l = 2 um, as in the schematic's 206 and 12 fingers of 10 um) fit in three rows of the PMOS source's width. The
bias devices stand in a column at the left, each terminal wired on Metal3 to a vertical Metal4 track of its net, and
the two long bias resistors lie under the tracks. The four MIM capacitors sit on Metal5 and TopMetal1 over the devices, and each
bottom plate lands on its own net's Metal4 (the vss and vddh buses and tracks, or the dummy node).

## Following the plan

- The tail and its diode share rows of fingers, with the diode's two fingers in the middle of each row and dummies at
  both ends. The PMOS source and its four reference fingers, and the PMOS cascode and its four reference fingers, are
  drawn the same way.
- The steering pair and the NMOS cascodes are mirrored about the pair's axis. The anode's cascode drains and the
  dummy's have the same band and the same stub beside the row, so both see the same wiring up to the cascode row.
- The anode rises straight from the anode-side cascode's drains into the PMOS cascode's drains on a Metal3 sheet
  that crosses the 3.4 um gap between the two rows. The anode pin sits on that sheet.
- Every port of the subcircuit is labelled on metal in the top cell (pdlb, which the driver does not use, on a short
  track of its own).
- The PMOS gates' decoupling (vcp and the source gate) has its bottom plates on vddh.

## Supplies and current density

The kit's technology LEF gives 1 mA/um for Metal1, 2 mA/um for Metal2 to Metal5 and 0.4 mA for each via cut. Each
wire that carries the anode, vddh or vss current holds 8 mA with margin.

| wire | layers and width | holds | carries |
|---|---|---|---|
| vss bus | Metal2, Metal3, Metal4, 5 um each | 30 mA | tail 3.43 mA and bias |
| vddh bus | Metal2, Metal3, Metal4, 5 um each | 30 mA | source 4.85 mA, dummy up to 3.3 mA |
| anode sheet | Metal3, 16.1 um wide | 32 mA | up to 4.65 mA |
| PMOS cascode drain band | Metal2, Metal3, Metal4, 1.05 um each | 6.3 mA | at most 2.5 mA on either side of the sheet |
| dummy resistor feed | Metal4, 2.5 um | 5 mA | up to 3.3 mA |
| vss rail of the upper tail rows | Metal4, 3 um, 24 cuts a layer | 6 mA, 9.6 mA | 2.4 mA |

## Source bus resistances

The modulation tail is a mirror of its diode, so a difference between the diode's source potential and the tail
fingers' mean source potential moves the modulation at gm/I, 13 to 20 per volt (the architecture's DC chain section),
and the PMOS source's vddh feed does the same to the mean current. We computed the drops from the drawn geometry
and the kit's typical sheet resistances: 0.088 ohm/sq for Metal2 to Metal5 and 9 ohm a Via1 to Via4 cut (the kit's
interconnect technology description, typical corner; its Magic extraction rules give the same typical values and
0.103 ohm/sq and 20 ohm in their high corner). Capacitance-only extraction does not see any of this.

Each tail row has two diode fingers at the centre of its own source bus, so a drop common to a row moves that row's
diode and tail fingers alike. What is left is the drop along each bus, and the offset between the rows through the
small difference of their finger ratios (35:2 in the lowest row, 34:2 in the others). A bus of lateral resistance R
fed from one end, or from both, and loaded evenly by a current I sets its centre I R / 24 away from the mean of its
length.

| path | drawn | R | I | error |
|---|---|---|---|---|
| tail row 1 sources on the vss bus | 90.6 um long; Metal2 8 um, Metal3 9.8 um, Metal4 5 um | 0.350 ohm | 1.23 mA | 18 uV |
| tail rows 2 and 3, shared bus | 88.2 um long; Metal2 6 um, Metal3 10.6 um | 0.467 ohm | 2.40 mA | 47 uV |
| feed of that bus from the vss bus | Metal2 stubs, 24 Via2 and 24 Via3, Metal4 rail 3 um by 54 um | 2.29 ohm | 2.40 mA | 5.5 mV common to rows 2 and 3 |
| tail row 1 diode off the tail's centroid | 1.29 um along the bus | | 0.62 mA | 3 uV |
| PMOS source on the vddh bus | 97.6 um long; Metal2 7.6 um, Metal3 and Metal4 10.9 um | 0.292 ohm | 4.85 mA | 59 uV |
| dummy current along the vddh bus | reference 0.52 um off the source's centroid | | up to 3.3 mA | 5 uV |

Summed over the rows, the drops along the tail buses give 0.05 to 0.07% of modulation, and the 5.5 mV offset of the
upper rows gives 0.05 to 0.08% through the finger ratios, 0.10 to 0.15% in all. That is 0.022 ohm effective on the
3.43 mA tail, against the 0.1 ohm (0.5% of modulation) that the architecture allows. The PMOS source's 59 uV is 0.03
to 0.05% of the source current at a gm/I of 5 to 8 per volt. The lowest tail row and the PMOS source sit on their
buses along their whole length; the upper tail rows share the bus between them, fed from the left, and their offset
is kept small by the per-row diode fingers rather than by a stronger feed.

## Extracted results

| figure | extracted | schematic | limit | run |
|---|---|---|---|---|
| anode capacitance, VCSEL included | 1.072 pF | 1.111 pF | 1.70 pF extracted | `signoff sim signoff/ricsel.toml anode --corner tt -j 2`, 2026-12-20 |
| wiring on the anode | 84 fF | | | extracted netlist of the same run |

The wiring capacitance of the extracted netlist (`signoff run signoff/ricsel_driver.toml --only lock,drc,lvs,pex,faults
-j 2`, 2026-12-20) shows the mirrored halves alike:

| net pair | wiring |
|---|---|
| drain_n, drain_p | 56.6 fF, 57.1 fF |
| sn, sp | 13.2 fF, 13.3 fF |
| out, dummy | 84.0 fF, 39.4 fF (the anode also meets the PMOS cascode's drain band) |
| tail | 298 fF |

The extracted anode is lower than the schematic's because the extraction gives the drains their drawn junction
areas. The whole-circuit configuration now simulates the extracted driver. The driver bench that the locked row
driver_modulation names has not landed with this layout, so that row is not yet run from this configuration.
