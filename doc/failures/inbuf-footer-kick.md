# Input buffer tail kicked above 1.5 V at release

The first cut placed the hv footer between the pair's common source and the tail mirror drain. Asleep, the pair stays on through the terminations, so the tail node rests at vdda, and the node under the footer floats. When pdhb rose at release, the footer's gate and channel charge had nowhere to go but those two floating nodes, and a stress bench through release and sleep entry at ff_hot showed the tail at 1.59 V against vss, above the 1.5 V that an lv device may see.

We moved the footer under the mirror source, where an on footer ties its drain to vss, and gave the diode a footer of the same current density so that the mirror ratio holds. The tail now peaks at 1.28 V at release.
