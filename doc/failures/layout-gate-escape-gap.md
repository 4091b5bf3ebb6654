# Layout: row gates left floating at their escape

The first LVS run of the drawn driver found the steering pair's and the PMOS source's gates on nets of their own, with the ports sp, sn and ibias reaching no gate. Each row's gate leaves on a Metal2 strip beside the row, and that strip stopped at the edge of the active area, 0.34 um short of the poly bar's own Metal2, which starts at the first finger.

We run the escape strip over the first finger, so it overlaps the gate bar's Metal2, and do the same at the right-hand escapes.
