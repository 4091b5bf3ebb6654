.subckt ricsel_decap vddh vss

* NINE DAMPED UNITS
* Each unit is one MIM at the rule's largest single area (75 um by 75 um, 8.4 pF) behind its own rsil of 23 ohm.
* Together 76 pF and 2.6 ohm, so at least 68 pF at the low capacitance corner; the resistance sits at the
* characteristic impedance of 76 pF with the 0.5 nH of the vddh and vss bond wires, which damps their resonance.
* MIM only, 0.051 mm2. A thick-oxide MOS capacitor across vddh would hold more than its oxide's 3.3 V.
xcap1 vddh damp1 cap_cmim w=75u l=75u $ 8.4 pF, largest single MIM
xres1 damp1 vss vss rsil w=4u l=12u b=0                  $ 23 ohm, 2 mA peak
xcap2 vddh damp2 cap_cmim w=75u l=75u $ 8.4 pF, largest single MIM
xres2 damp2 vss vss rsil w=4u l=12u b=0 $ 23 ohm, as unit 1
xcap3 vddh damp3 cap_cmim w=75u l=75u $ 8.4 pF, largest single MIM
xres3 damp3 vss vss rsil w=4u l=12u b=0 $ 23 ohm, as unit 1
xcap4 vddh damp4 cap_cmim w=75u l=75u $ 8.4 pF, largest single MIM
xres4 damp4 vss vss rsil w=4u l=12u b=0 $ 23 ohm, as unit 1
xcap5 vddh damp5 cap_cmim w=75u l=75u $ 8.4 pF, largest single MIM
xres5 damp5 vss vss rsil w=4u l=12u b=0 $ 23 ohm, as unit 1
xcap6 vddh damp6 cap_cmim w=75u l=75u $ 8.4 pF, largest single MIM
xres6 damp6 vss vss rsil w=4u l=12u b=0 $ 23 ohm, as unit 1
xcap7 vddh damp7 cap_cmim w=75u l=75u $ 8.4 pF, largest single MIM
xres7 damp7 vss vss rsil w=4u l=12u b=0 $ 23 ohm, as unit 1
xcap8 vddh damp8 cap_cmim w=75u l=75u $ 8.4 pF, largest single MIM
xres8 damp8 vss vss rsil w=4u l=12u b=0 $ 23 ohm, as unit 1
xcap9 vddh damp9 cap_cmim w=75u l=75u $ 8.4 pF, largest single MIM
xres9 damp9 vss vss rsil w=4u l=12u b=0 $ 23 ohm, as unit 1
.ends ricsel_decap
