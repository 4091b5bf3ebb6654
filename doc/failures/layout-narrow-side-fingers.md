# Layout: bias devices drawn in short fingers

The driver bench on the extracted driver at tt (`signoff sim` of the driver configuration, 2026-12-21) put both VCSEL levels about 0.12 mA above the schematic's (one 4.77 mA against 4.65 mA) with the same modulation, and the operating point showed vcp 127 mV and vcn 73 mV above the schematic's. To fit the side column, its devices had been drawn in fingers of 1 to 2 um where the schematic has 5 to 6.5 um. The extraction simulates every finger as a device of its own width, and at those widths the vcp sink and the vcn source replica carry less current, and the cascode replicas need more gate voltage, than the fingers they copy. Fingers under 0.9 um also brought a device's source and drain bands within the Metal2 space.

We draw every device that sets a bias in the schematic's finger width and keep short fingers only for the park switches and the two supply switches. The side column's wires are now thin and checked one by one against the main rows' wires, so a device may stand under them, and the cell grew from 80.6 um to 93.5 um tall. The same run afterwards gave a one level of 4.647 mA against 4.646 mA on the schematic.
