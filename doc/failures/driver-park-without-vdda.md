# Driver: cascode gates parked to 0 V without vdda

The sequence deck, run at tt on the schematic with the park switches still on vdda, left vcn and vcp at 0 V once the macro fell into power-down with vdda absent, whether vdda never came or was lost while awake. The dummy cascode then held 3.30 V from drain to gate, all of vddh, and by the same path 3.465 V at ff_hot, above the 3.3 V that the process rates hv gate oxide for, for as long as vdda stays away.

Cause: vcn and vcp parked to vdda, which is 0 V there, while the dummy's resistor keeps the cascode's drain at vddh.

Fix: the park switches' sources moved from vdda to a port of their own, vpark, which the bias block makes. While vdda is present an hv switch gated by the detector's absentb passes vdda to vpark, so every figure with vdda present is unchanged. With vdda absent a ladder on vddh, with a follower to lift vcn and a wide diode to take vcp's charge, holds vpark at 0.55 to 0.69 V. With the driver extracted the dummy cascode now holds 2.45 to 2.92 V once parked, and vddh draws 0.28 to 0.60 uA (`signoff sim signoff/ricsel.toml sequence --corner tt,ss_cold,ss_hot,ff_hot -j 2`).

What remains is the time between the loss of vdda and the detector's trip, 1.2 to 2.5 us, in which vcn follows its dying bias down before it parks. The dummy cascode reaches 3.33 V there at ff_hot, for about that long each time vdda is lost.
