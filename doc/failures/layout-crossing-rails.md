# Layout: side wires crossing a rail on the same metal

After the redraw to the long hv tail, LVS found imod shorted to the tail node, and an earlier draw had vcp and vcn shorted to vss. The small devices' Metal3 wires to the tracks ran across the tail's left drain rail, also on Metal3, because that rail had landed inside the side column. The capacitors' top-plate via stacks stood on tracks that lay under another capacitor's bottom plate, so their Metal5 joined it.

We place the side column left of every tail rail, order the tracks so that the vcn, vcp and ibias tracks lie outside the plates that do not belong to them, and give their via stacks room beside the neighbouring tracks.
