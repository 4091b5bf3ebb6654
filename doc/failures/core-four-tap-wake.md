# Core: four taps wake the master lines slowly

A deck outside the project, the core with one and with four taps released at 2 ns at ss_hot (schematic), each output into a copy of its channel diode and ibias with 1 pF to vddh, showed the first split with the whole wake kick in the core settling tap 0's imod at 72 uA, against 200 uA, 150 ns after release with four taps. With one tap it was within 1% in 51 ns.

Cause: the kick was sized for the gates of one channel, and four taps put 3.4 times the gate area on pgate and 2.6 times on ngate. The rest of the charge came from the 50 uA reference and the 100 uA master alone.

Fix, in part: each tap now carries its own share of the kick, on the core's release signals (pdh, pdhb, delayed and kickoff), so the charge scales with the number of taps, and the pass devices that taper with delayed are split in the same proportion. With one tap imod is within 1% in 30 ns and ibias in 40 ns. With four taps imod is within 5% at 103.5 ns and within 1% at 132.5 ns, ibias within 5% at 62.5 ns. The tail that remains is ngate settling against the reference's own gm, since every tap's ibias mirror (40 um by 4 um) sits on it. A larger ngate kick overshot (imod peaked at 325 uA with one tap) and was not kept. The array's wake-up from pd is not yet measured on the whole array.
