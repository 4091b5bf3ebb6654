.subckt ricsel_driver sp sn out imod ibias pdl pdlb pdh pdhb vpark vdda vddh vss

* MODULATION TAIL
* The lv tail moves 6% per 150 mV of drain at 0.8 um and still 3 to 5% at several um, and its 25 mV footer
* degenerates it a little. The prbs bench reads its headroom through an lv probe of this length.
xmodref imod imod modref_s vss sg13_lv_nmos w=50u l=0.8u ng=5 $ 200 uA diode, the tail 15.84 times wider
xmodref_foot modref_s pdhb vss vss sg13_hv_nmos w=12.66u l=0.45u ng=2 $ tail footer density
xtail tail imod tail_s vss sg13_lv_nmos w=792u l=0.8u ng=80 $ 3.17 mA, the feed-forward adds to the modulation
xtail_foot tail_s pdhb vss vss sg13_hv_nmos w=200u l=0.45u ng=20 $ 25 mV, degenerates the tail
xmodpark imod pdl vss vss sg13_lv_nmos w=2u l=0.13u $ park switch, no current

* STEERING PAIR
xswitch_n drain_n sn tail vss sg13_lv_nmos w=180u l=0.13u ng=18 $ off share against drain node size
xswitch_p drain_p sp tail vss sg13_lv_nmos w=180u l=0.13u ng=18 $ matches xswitch_n
xcasc_n out vcn drain_n vss sg13_hv_nmos w=100u l=0.45u ng=10 $ small drain node, off drain 1.3 V at ss_cold
xcasc_p dummy vcn drain_p vss sg13_hv_nmos w=100u l=0.45u ng=10 $ matches xcasc_n
xdummy vddh dummy vss rppd w=20u l=3.6u b=0 $ 50 ohm
* The dummy node gets the anode's time constant, so both cascodes kick vcn alike.
xdummy_cap vddh dummy cap_cmim w=24u l=24u $ 0.86 pF

* CROSS PAIR
* Positive feedback on sp and sn widens their settled swing, so the off switch keeps a smaller share of the tail.
xcross_p sn sp cross vss sg13_lv_nmos w=24u l=0.13u ng=2 $ gm well below the loads', so no latch
xcross_n sp sn cross vss sg13_lv_nmos w=24u l=0.13u ng=2 $ matches xcross_p
xcross_tail cross imod cross_s vss sg13_lv_nmos w=300u l=0.8u ng=30 $ 1.2 mA, 30 tail fingers
xcross_foot cross_s pdhb vss vss sg13_hv_nmos w=75.9u l=0.45u ng=8 $ tail footer density

* CASCODE GATE VCN
xvcn_source vcn_s ibias vddh vddh sg13_hv_pmos w=6.5u l=0.6u ng=1 $ one source finger, 50 uA
xvcn_casc vcn vcp vcn_s vddh sg13_hv_pmos w=5.1u l=0.4u ng=1 $ one cascode finger
xvcn_r vcn vcn_r vss rppd w=1u l=67u b=0 $ 0.8 V sets the switch drains
xvcn_replica vcn_r vcn_r vcn_f vss sg13_hv_nmos w=1.5u l=0.45u ng=1 $ cascode density, 50 uA in 1.5 um
xvcn_foot vcn_f pdhb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 $ cuts the vcn branch asleep
xvcn_park vpark pdh vcn vss sg13_hv_nmos w=2u l=0.45u ng=1 $ park switch, no current
xvcn_cap vcn vss cap_cmim w=26u l=26u $ 1 pF

* PMOS SOURCE
xsource vx ibias vddh vddh sg13_hv_pmos w=520u l=0.6u ng=80 $ 4.0 mA at VDS 0.3 V, triode edge
xsource_ref vx_ref ibias vddh vddh sg13_hv_pmos w=26u l=0.6u ng=4 $ 200 uA, 4 source fingers
xcasc_source out vcp vx vddh sg13_hv_pmos w=408u l=0.4u ng=80 $ saturated at the one level at ss_hot
xcasc_ref ref_drain vcp vx_ref vddh sg13_hv_pmos w=20.4u l=0.4u ng=4 $ 4 cascode fingers
xref_shift ref_drain ibias vss rppd w=2u l=13.8u b=0 $ lifts the reference cascode drain to the anode level
xvgp_park ibias pdhb vddh vddh sg13_hv_pmos w=4u l=0.4u ng=1 $ small, its gate edge kicks the source gate
xsource_cap ibias vddh cap_cmim w=26u l=26u $ 1 pF, holds VGS while vddh moves

* FEED-FORWARD
* Twelve source fingers whose gates are AC-coupled to drain_p push current into the anode when drain_p falls,
* which is when the anode side turns off and its cascode trails. drain_p rises slowly at the other edge, so the
* falling edge sees little of it. Their DC is part of the source current. Source and fingers give 4.6 mA, 50 uA
* under 4.65 mA, so that a zero held for long, as in the wake-up with data low, settles within 10% of 1.35 mA at
* ss_cold, where it settles highest.
xff_source out ff_gate vddh vddh sg13_hv_pmos w=78u l=0.6u ng=12 $ 0.6 mA DC, about 0.6 mA more at the rising edge
xff_cap drain_p ff_gate cap_cmim w=11u l=11u $ 0.18 pF, gate step about 0.2 V
xff_r ff_gate ff_bias vss rppd w=1u l=5u b=0 $ 1.3 kohm, 0.4 ns with the gate

* FEED-FORWARD BIAS
* A diode of its own at 200 uA keeps ff_bias low-impedance, so the coupled charge of each edge neither stays on it
* nor reaches the source gate, and it settles with the tail at wake-up.
xff_ref ff_bias ff_bias vddh vddh sg13_hv_pmos w=26u l=0.6u ng=4 $ 200 uA, source finger density
* The shield's gate is on the park level, which is vdda while vdda is present, so that with vdda absent it does
* not hold the parked ff_bias, at vddh, from drain to gate.
xff_shield ff_bias vpark ff_sink_d vss sg13_hv_nmos w=10u l=0.45u ng=1 $ holds the lv drain below vdda
xff_sink ff_sink_d imod ff_sink_s vss sg13_lv_nmos w=50u l=0.8u ng=5 $ 200 uA, tail density
xff_sink_foot ff_sink_s pdhb vss vss sg13_hv_nmos w=12.66u l=0.45u ng=2 $ tail footer density
xff_park ff_bias pdhb vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 $ parks with the source gate
xff_dec ff_bias vddh cap_cmim w=50u l=50u $ 3.7 pF, holds the fingers' VGS while vddh moves

* CASCODE GATE VCP
* The source VDS is the drop across xvcp_top at the replica current.
xvcp_switch vcp_s pdh vddh vddh sg13_hv_pmos w=12u l=0.4u ng=1 $ cuts the vcp branch asleep
xvcp_top vcp_s vcp_t vss rppd w=1u l=23u b=0 $ 0.3 V at 50 uA
xvcp_replica vcp vcp vcp_t vddh sg13_hv_pmos w=5.1u l=0.4u ng=1 $ one cascode finger
xvcp_casc vcp vcn vcp_d vss sg13_hv_nmos w=2u l=0.45u ng=1 $ keeps the sink's drain low
xvcp_sink vcp_d imod vcp_f vss sg13_lv_nmos w=12.5u l=0.8u ng=2 $ 50 uA, tail density
xvcp_foot vcp_f pdhb vss vss sg13_hv_nmos w=3.16u l=0.45u ng=1 $ tail footer density
xvcp_park vpark pdh vcp vss sg13_hv_nmos w=1u l=2u ng=1 $ weak, so the source gate parks first
* vcp is decoupled hard because the anode kicks it through the cascode, and the source in triode turns 1 mV into 0.3%.
* It goes to vddh, so the source's VDS holds while vddh moves.
xvcp_cap vcp vddh cap_cmim w=64u l=64u $ 6 pF

.ends ricsel_driver
