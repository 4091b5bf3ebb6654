# Rail amplifier stressed past vddh at release

At release the replica tail turns on while vrail is still at vss, so the replica output, which floats near 0.67 V asleep, falls to vss within a nanosecond. Through the sense input's gate to drain capacitance that fall pulled the amplifier's diode node 80 mV below vss, while the pull-up mirror's gate sat just above vddh from the charge of its parking switch. The pull-up mirror's NMOS then saw 3.56 V from drain to gate at ff_hot, above vddh.

We hold the replica output at vss with a small lv switch on pdl while asleep, so it has nothing to fall at release, and we made the parking switches as small as they can be. The worst hv device, the pull-up output, now sees about 50 mV above vddh for about a nanosecond at ff_hot and ss_cold, because the pre-amplifier outputs fall at release and pull vrail slightly below vss through the load gates. That remainder is still open.

We measured the remainder in a scratch deck that the project does not keep, one macro released at 20 ns with data high, as in the wakeup bench, at ff_hot on the schematic, printing the largest gate less drain of the pull-up output. It reaches 3.513 V, 48 mV above vddh, about 21 ns after release and for about 1 ns. By then the pull-up mirror's gate sits 22 mV above vddh, kicked by its park switch at the release edge and again by the sense branch's diode node as the amplifier starts, and vrail sits 27 mV below vss, pulled down as the pre-amplifier outputs fall once its tail current arrives, 16 to 19 ns after release. A second vrail park switch on pdl, which falls a little after pdh, left the figure at 3.513 V, since the outputs fall long after either edge. Charge-cancelling park switches or a vrail park held for about 20 ns would each move the wake-up, so the case stays open (signoff/pending, rail_release_stress).
