# Bias: park level dragged up by vcp

The first park ladder put a 0.5 um by 60 um diode under vpark and a follower above it. In the sequence bench at tt on the schematic, vpark and vcn still sat at 2.08 V about 3.5 us after parking with vdda absent from the start, and the dummy side's lv switch drain reached 1.49 V, 1.72 V with vdda lost while awake, against the 1.5 V that an lv device may hold across two terminals. vddh drew 0.89 uA, most of it vcp's decoupling discharging.

Cause: vcp is decoupled to vddh by 6 pF and sits near vddh when parking starts, lifted by the vddh ramp or by its own dying bias. Its park switch pours that charge into vpark, which the long diode took away only slowly, and vcn shares vpark, so it went up with it.

Fix: a 2 um by 1 um diode under vpark takes the charge within about 2 us, and the follower is cut to three times the ladder. vpark, vcn and vcp now settle at 0.62 V at tt and vddh draws 0.42 uA (`signoff sim signoff/ricsel.toml sequence --corner tt --schematic`).
