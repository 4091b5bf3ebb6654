# Driver: PMOS source cascode in triode at the one level at ss_hot

The driver bench at ss_hot lost 4% of the modulation that the tail and the off switch account for. The cascoded PMOS source gave 4.525 mA at the one level and 4.651 mA at the zero level, so the source itself took 0.13 mA out of the modulation.

Cause: at the one level the anode is at 2.43 V, and with vddh at 3.135 V and 0.3 V across the source device the 3.4 um cascode fingers had 0.415 V of VDS against a saturation voltage of 0.479 V. A source with 0.2 V of VDS left the cascode in the same soft region and did not help.

Fix: the cascode fingers are 5.1 um, one and a half times wider, with the reference and vcp replica fingers to match. The modulation at ss_hot rose by 0.06 mA on the driver bench. The anode stays at 1.26 pF at ss_hot (anode bench, `signoff sim signoff/ricsel.toml anode --corner ss_hot`, 2026-12-21, schematic), since the source now has fewer cascoded fingers.
