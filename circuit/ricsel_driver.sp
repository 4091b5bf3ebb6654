.subckt ricsel_driver sp sn out imod ibias pdl pdlb pdh pdhb vdda vddh vss

* MODULATION TAIL
* The tail is a long hv device because its current must not follow its drain, which moves with the input swing
* from about 0.3 to 0.6 V; the lv device moves 5% per 150 mV there even at 2 um. Its gate parks at vss, so it
* also cuts the supply path asleep and needs no footer.
xmodref modref_d imod vss vss sg13_hv_nmos w=120u l=2u ng=12 $ 200 uA diode, 12 of 206 fingers
xmodshift imod modref_d vss rppd w=1u l=8u b=0 $ 0.4 V, drain near the tail node
xtail tail imod vss vss sg13_hv_nmos w=2060u l=2u ng=206 $ 3.43 mA, (1 - 2e) of it is 3.3 mA
xmodpark imod pdl vss vss sg13_lv_nmos w=2u l=0.13u $ park switch, no current

* STEERING PAIR
xswitch_n drain_n sn tail vss sg13_lv_nmos w=240u l=0.13u ng=24 $ 1% off current at tt, 250 mVpp a side
xswitch_p drain_p sp tail vss sg13_lv_nmos w=240u l=0.13u ng=24 $ matches xswitch_n
xcasc_n out vcn drain_n vss sg13_hv_nmos w=200u l=0.45u ng=20 $ low overdrive, caps the off drain
xcasc_p dummy vcn drain_p vss sg13_hv_nmos w=200u l=0.45u ng=20 $ matches xcasc_n
xdummy vddh dummy vss rppd w=20u l=3.6u b=0 $ 50 ohm
* The dummy node gets the anode's time constant, so both cascodes kick vcn alike.
xdummy_cap vddh dummy cap_cmim w=24u l=24u $ 0.86 pF

* CASCODE GATE VCN
xvcn_source vcn_s ibias vddh vddh sg13_hv_pmos w=6.5u l=0.6u ng=1 $ one source finger, 50 uA
xvcn_casc vcn vcp vcn_s vddh sg13_hv_pmos w=3.4u l=0.4u ng=1 $ one cascode finger
xvcn_r vcn vcn_r vss rppd w=1u l=67u b=0 $ 0.8 V sets the switch drains
xvcn_replica vcn_r vcn_r vcn_f vss sg13_hv_nmos w=3u l=0.45u ng=1 $ cascode density
xvcn_foot vcn_f pdhb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 $ cuts the vcn branch asleep
xvcn_park vdda pdh vcn vss sg13_hv_nmos w=2u l=0.45u ng=1 $ park switch, no current
xvcn_cap vcn vss cap_cmim w=26u l=26u $ 1 pF

* PMOS SOURCE
xsource vx ibias vddh vddh sg13_hv_pmos w=604.5u l=0.6u ng=93 $ 4.65 mA at VDS 0.3 V, triode edge
xsource_ref vx_ref ibias vddh vddh sg13_hv_pmos w=26u l=0.6u ng=4 $ 200 uA, 4 of 93 fingers
xcasc_source out vcp vx vddh sg13_hv_pmos w=316.2u l=0.4u ng=93 $ 0.3 pF on the anode
xcasc_ref ref_drain vcp vx_ref vddh sg13_hv_pmos w=13.6u l=0.4u ng=4 $ 4 of 93 cascode fingers
xref_shift ref_drain ibias vss rppd w=2u l=13.8u b=0 $ lifts the reference cascode drain to the anode level
xvgp_park ibias pdhb vddh vddh sg13_hv_pmos w=4u l=0.4u ng=1 $ small, its gate edge kicks the source gate
xsource_cap ibias vddh cap_cmim w=26u l=26u $ 1 pF, holds VGS while vddh moves

* CASCODE GATE VCP
* The source VDS is the drop across xvcp_top at the replica current.
xvcp_switch vcp_s pdh vddh vddh sg13_hv_pmos w=12u l=0.4u ng=1 $ cuts the vcp branch asleep
xvcp_top vcp_s vcp_t vss rppd w=1u l=23u b=0 $ 0.3 V at 50 uA
xvcp_replica vcp vcp vcp_t vddh sg13_hv_pmos w=3.4u l=0.4u ng=1 $ one cascode finger
xvcp_casc vcp vcn vcp_d vss sg13_hv_nmos w=2u l=0.45u ng=1 $ keeps the sink's drain low
xvcp_sink vcp_d imod vss vss sg13_hv_nmos w=30u l=2u ng=3 $ 50 uA, 3 tail fingers
xvcp_park vdda pdh vcp vss sg13_hv_nmos w=1u l=2u ng=1 $ weak, so the source gate parks first
* vcp is decoupled hard because the anode kicks it through the cascode, and the source in triode turns 1 mV into 0.3%.
* It goes to vddh, so the source's VDS holds while vddh moves.
xvcp_cap vcp vddh cap_cmim w=64u l=64u $ 6 pF

.ends ricsel_driver
