* PACKAGE
* Bond wires from the bench's ideal supplies to the die, and the common cathode of the VCSELs to the bench's ground.
* Each wire is 0.5 nH and 0.2 ohm. vddh and vss have two each, 0.25 nH and 0.1 ohm together, so the die's
* decoupling recharges through 0.5 nH. The 0.2 ohm is a 25 um gold wire of 0.65 mm at 5 GHz, where its skin depth
* is 1.1 um and it has 0.29 ohm a mm against 0.05 ohm a mm at DC.
* make array sweeps the cathode's inductance to find what the crosstalk budget asks of the package.
.param cathode_inductance=0.5n

.subckt package vdda_bench vddh_bench vdda vddh vss cathode
lvdda vdda_bench vdda_wire 0.5n $ 0.65 mm of 25 um wire
rvdda vdda_wire vdda 0.2        $ skin effect at 5 GHz

lvddh_a vddh_bench vddh_a 0.5n  $ as vdda's wire
rvddh_a vddh_a vddh 0.2
lvddh_b vddh_bench vddh_b 0.5n
rvddh_b vddh_b vddh 0.2

lvss_a vss vss_a 0.5n           $ as vdda's wire
rvss_a vss_a 0 0.2
lvss_b vss vss_b 0.5n
rvss_b vss_b 0 0.2

* The cathode's return gets the wire's resistance too, so its 12 mA mean lifts the cathode by 2.4 mV. Its damping of
* the cathode's 5 GHz ring is slight, since the four VCSELs' 50 ohm already set that ring's Q near 2.
lcathode cathode cathode_wire {cathode_inductance} $ as vdda's wire
rcathode cathode_wire 0 0.2        $ as vdda's wire
.ends package
