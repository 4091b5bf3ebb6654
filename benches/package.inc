* PACKAGE
* Bond wires from the bench's ideal supplies to the die, and the common cathode of the VCSELs to the bench's ground.
* Each wire is 0.5 nH and 0.2 ohm. vddh and vss have two each, 0.25 nH and 0.1 ohm together, so the die's
* decoupling recharges through 0.5 nH.
.subckt package vdda_bench vddh_bench vdda vddh vss cathode
lvdda vdda_bench vdda_wire 0.5n
rvdda vdda_wire vdda 0.2

lvddh_a vddh_bench vddh_a 0.5n
rvddh_a vddh_a vddh 0.2
lvddh_b vddh_bench vddh_b 0.5n
rvddh_b vddh_b vddh 0.2

lvss_a vss vss_a 0.5n
rvss_a vss_a 0 0.2
lvss_b vss vss_b 0.5n
rvss_b vss_b 0 0.2

lcathode cathode 0 0.5n
.ends package
