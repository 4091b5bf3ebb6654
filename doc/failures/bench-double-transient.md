# Transient run twice, and measures lost

The first prbs deck held a .tran card and ran it again with `run` inside its .control block. In batch mode ngspice then ran the transient a second time after the block ended, and on that pass the .meas of power_mw failed, so the bench printed one good and one failed value under the same name. Measures written with par() also failed, because .save kept only the named vectors and not the nodes that par() creates.

We start the transient from the .control block with the stop time passed by .csparam, end the block with quit, and compute the derived figures with let in the block instead of par().
