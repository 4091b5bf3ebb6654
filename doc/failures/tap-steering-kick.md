# Tap: en edges kicked the shared cascode gates

The first tap bench (`signoff sim signoff/ricsel.toml tap --corner tt,ss_cold,ss_hot,ff_hot -j 1`, schematic) showed the shared lines moving while en fell and rose: pcasc by up to 76 mV and ncasc by up to 83 mV at ss_cold and ss_hot, pgate by 3.5 to 4.4 mV and ngate by up to 0.9 mV, each for about a nanosecond, with ncasc taking a few nanoseconds more to return. The settled levels did not move (under 0.00002 mV).

Cause: the steering switches were gated straight from the channel's pdh and pdhb. Their 3.3 V edges put the switches' channel charge onto the steered drains, which the cascodes' gate capacitance carried onto the shared lines. The ibias switches, PMOS near 2 V, were both off where pdh and pdhb crossed, so at each disable the NMOS sink pulled its drain down by 0.66 V until the dump turned on.

Fix: the switches get their own gates (outgate, dumpgate, biasongate, biasdumpgate), each driven by a small inverter that turns its switch on fast and off in about 2 ns, so the output and the dump overlap at either edge and the charge leaves through the diodes. On the same bench at tt and ss_cold the excursions fell to 16 to 19 mV on pcasc, 19 mV on ncasc, 1.4 to 1.7 mV on pgate and 0.2 mV on ngate. The array bench judges what they do to a running channel.
