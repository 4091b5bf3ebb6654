# Bias: ibias 2.7% high at the slow corners

A block bench at ss_cold and ss_hot gave ibias 2.5 to 2.7% above 200 uA, while tt and ff_hot were within 1%.

Cause: the first cut biased the NMOS cascodes from vdda and put the reference under its own cascode. The lv mirror drains then sat at only 0.18 to 0.22 V at the slow corners, close to triode, where the lv current moves about 25% per volt of drain voltage. The reference cascode works at 0.3 V across it and the ibias cascode at 2 V, so drain-induced barrier lowering in the hv cascodes left the output drains 10 mV above the reference drain, which was enough for 2.5%.

Fix: we made the reference a plain diode (its drain is its gate) and set the cascode gate from a replica stack, an lv diode at unit density under an hv diode at cascode density, fed from the PMOS mirror. Every lv drain now sits at the reference VGS, in saturation, and ibias reads 0.3 to 0.5% high at all four corners.
