# Layout: feed-forward diode given a gate escape

The first LVS run with the feed-forward diode in the PMOS source row found the anode, ibias and vddh shorted together. The diode's gate, a run of its own in the row, took the gate escape that every other row gate takes: a Metal2 strip to the left, across the feed-forward gate's escape, and a Metal3 wire to its track at the height of the source gate's wire.

The diode's gate joins its own drain on Metal3 within each half, so it takes no escape; the escapes now leave out the diode's gate as they leave out the source and feed-forward gates.
