# Rail replica and amplifier bias kicked above 1.5 V at release

The replica tail and the amplifier's bias branch had their footers between two floating nodes, like the other blocks' first cut. At release the bias branch's lv mirror drain reached 1.73 V and the replica input's gate, coupled from its source, 1.66 V, in a stress bench through release and sleep entry at ff_hot.

We moved each footer under its mirror source, gave the irail diode a footer of the same density, and kept the hv cascode with its gate on vdda above the bias branch's lv drain. Every lv device now stays at or below 1.46 V across any two terminals, and that worst case is the input pair's gate at vdda plus the largest input swing.
