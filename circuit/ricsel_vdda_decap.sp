.subckt ricsel_vdda_decap vdda vss

* FOUR DAMPED UNITS
* MIM rather than a thin-oxide MOS capacitor, whose gate leakage at ff_hot (about 3 nA/um2) would spend the
* sleep budget many times over. Together 21.6 pF and 4.8 ohm: the vdda wire's 0.5 nH then rings near 1.5 GHz at a
* characteristic impedance of 4.8 ohm, damped by the resistance, instead of near 4.6 GHz on the devices' 2.4 pF,
* beside the common cathode's 5.2 GHz.
xcap1 vdda damp1 cap_cmim w=60u l=60u $ 5.4 pF
xres1 damp1 vss vss rsil w=4u l=9.6u b=0 $ 19 ohm, four give the characteristic impedance
xcap2 vdda damp2 cap_cmim w=60u l=60u $ as unit 1
xres2 damp2 vss vss rsil w=4u l=9.6u b=0 $ as unit 1
xcap3 vdda damp3 cap_cmim w=60u l=60u $ as unit 1
xres3 damp3 vss vss rsil w=4u l=9.6u b=0 $ as unit 1
xcap4 vdda damp4 cap_cmim w=60u l=60u $ as unit 1
xres4 damp4 vss vss rsil w=4u l=9.6u b=0 $ as unit 1
.ends ricsel_vdda_decap
