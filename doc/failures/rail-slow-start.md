# Rail start-up of 110 ns at ss_hot

The first amplifier ran its pair from a 25 uA tail with a mirror gain of 4 into 2 pF of decoupling. From release vrail slewed at about 33 mV/ns, so it needed about 65 ns to reach 2.2 V, and the loop, at 7.6 MHz unity gain at ss_hot, took the rest. vrail settled within 1% only 110 ns after release, against about 100 ns for the rail and the pre-amplifier common mode.

We doubled the tail to 50 uA, so the outputs idle at 100 uA and slew with up to 200 uA, and cut the decoupling to 1.2 pF, which still holds the data ripple on vrail to a few millivolts. vrail now settles within 1% in 26 to 33 ns at every corner, with a phase margin of 69 to 74 degrees.
