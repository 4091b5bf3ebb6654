# Driver: off switch drain over 1.5 V at ss_cold

A block bench at ss_cold with 300 mV a side showed the off lv switch drain creeping to 1.47 V over a run of equal bits and peaking at 1.61 V when its gate rose. The off cascode lets its source charge to vcn less one hv threshold, and the 100 um cascodes ran at about 0.7 V overdrive, so vcn had to sit high to keep the conducting drain at 0.75 V.

We doubled the cascodes to 200 um and lowered the vcn resistor. The off drain now settles at 1.13 V and peaks at 1.49 V in the same case. The anode gained about 40 fF.
