# Driver: vcn too high, switch drains above the lv limit

A block bench at tt showed vcn at 2.59 V and the lv switch drains at 1.32 to 1.75 V, above the 1.5 V the thin oxide may see. The vcn resistor was sized for 50 uA, but the uncascoded hv PMOS leg that feeds it sat in saturation while the source it copies sits at the edge of triode, so it carried 77 uA.

We cascoded the leg with a cascode finger on vcp, so it copies the source finger at the same VDS and carries 50 uA, and set the resistor for 0.8 V on the conducting drain.
