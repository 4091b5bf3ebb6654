# Pre-amplifier tail kicked above 1.5 V at release

As in the input buffer, the footer first sat between the pair's common source and the tail mirror drain. A 250 um hv footer carries several hundred femtocoulombs of channel charge, and with both of its terminals floating at release it lifted the tail and the mirror drain to 1.63 V at ff_hot, which overstresses the lv pair and the tail device.

We placed the footer under the tail mirror source, with a diode footer at the same 20 uA/um so that the 50:1 ratio is unchanged. The footer now pulls its own drain to vss as it turns on, and the tail stays below 0.91 V through release and sleep entry.
