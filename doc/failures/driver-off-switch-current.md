# Driver: steering pair not fully switched at ss_hot

A block bench at ss_hot with 150 mV a side left 177 uA (5.4%) in the off switch, and the modulation fell to 2.74 mA. The pair (64 um at 0.2 um) ran at about 0.3 V overdrive, not the 0.15 V we had aimed for, because the threshold we sized it from was taken at 0.1 uA/um.

We made the pair 160 um at 0.13 um. The off switch now carries 74 uA (2.3%) at ss_hot with 125 mV a side, and the input capacitance rose to 200 fF balanced.
