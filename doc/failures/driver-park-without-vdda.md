# Driver: cascode gates parked to 0 V without vdda

The sequence deck, run at tt on the schematic with the park switches still on vdda, left vcn and vcp at 0 V once the macro fell into power-down with vdda absent, whether vdda never came or was lost while awake. The dummy cascode then held 3.30 V from drain to gate, all of vddh, and by the same path 3.465 V at ff_hot, above the 3.3 V that the process rates hv gate oxide for, for as long as vdda stays away. Two more hv cascodes had their gates on vdda and their drains on a node parked to vddh, the driver's feed-forward shield and the rail's bias cascode, and held the same.

Cause: vcn and vcp parked to vdda, which is 0 V there, while the dummy's resistor keeps the cascode's drain at vddh.

Fix: the park switches' sources and the two cascodes' gates moved from vdda to vpark, which the bias block makes. While vdda is present an hv switch gated by the detector's absentb passes vdda to vpark, so nothing changes with vdda present. With vdda absent a ladder on vddh, with a follower to lift vcn and a wide diode to take vcp's charge, holds vpark at 0.55 to 0.69 V. With the driver extracted the dummy cascode and the two others now hold 2.45 to 2.92 V once parked, vddh draws 0.28 to 0.60 uA and the VCSEL carries nothing (`signoff sim signoff/ricsel.toml sequence --corner tt,ss_cold,ss_hot,ff_hot -j 2`).

Two cases stay open. Between the loss of vdda and the detector's trip, 1.2 to 2.5 us, vcn follows its dying bias down before it parks, and the dummy cascode reaches 3.33 V there at ff_hot. With vdda lost while awake the dummy side's lv switch drain stays at 1.50 to 1.66 V at tt, ss_cold and ss_hot with its gate at 0 V, over the 1.5 V of the architecture's stress budget (signoff/pending, switch_drain_stress).
