# Input buffer and pre-amplifier gain below 1.2

The first sizes used a 40 um pair at 0.2 um in the input buffer and a 60 um pair against 120 um loads in the pre-amplifier. An AC bench of both blocks at tt gave 0.94 for the buffer and 1.07 for the pre-amplifier. The hv load has a low gm/I at the 0.3 V drain-source voltage that the window leaves it (about 4.6/V), so its impedance is near 70 ohm, and the pairs were too far into strong inversion.

We widened the buffer pair to 80 um at minimum length and the pre-amplifier pair to 100 um at 0.2 um, and narrowed the loads to 80 um, which raises vrail by about 0.1 V. The buffer now gains 1.2 (1.45 at ss_cold) and the pre-amplifier 1.5 (1.6 at ss_cold).
