# Rail amplifier stressed past vddh at release

At release the replica tail turns on while vrail is still at vss, so the replica output, which floats near 0.67 V asleep, falls to vss within a nanosecond. Through the sense input's gate to drain capacitance that fall pulled the amplifier's diode node 80 mV below vss, while the pull-up mirror's gate sat just above vddh from the charge of its parking switch. The pull-up mirror's NMOS then saw 3.56 V from drain to gate at ff_hot, above vddh.

We hold the replica output at vss with a small lv switch on pdl while asleep, so it has nothing to fall at release, and we made the parking switches as small as they can be. The worst hv device, the pull-up output, now sees about 50 mV above vddh for about a nanosecond at ff_hot and ss_cold, because the pre-amplifier outputs fall at release and pull vrail slightly below vss through the load gates. That remainder is still open.
