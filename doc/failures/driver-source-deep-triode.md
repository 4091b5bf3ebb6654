# Driver: PMOS source in deep triode at ss_cold

A block bench at ss_cold put the PMOS source at 0.09 V VDS instead of 0.2 V. The source gate fell to 1.18 V, and the VCSEL one level moved with every millivolt on vcp. The vcp replica took its current from a ratio of two rhigh resistors, which at the cold corner ran the replica at a lower current density than the cascode, so its VGS sat 0.12 V below the cascode's.

We now sink the replica current from a half tail finger on the imod mirror (50 uA, one cascode finger, so equal density), with an hv cascode on vcn over the lv sink. The source VDS is the drop across one rppd at that current, 0.3 V at every corner.
