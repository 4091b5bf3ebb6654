.subckt ricsel_rail bp bn vrail irail hold park parklevel pdl pdh pdhb vpark vdda vddh vss

* REPLICA, ONE TENTH OF A PRE-AMPLIFIER HALF
xrcp bp level vss rhigh w=1u l=13u b=0                   $ 19 kohm, common mode of bp and bn
xrcn bn level vss rhigh w=1u l=13u b=0                   $ 19 kohm
xmri replica level rtail vss sg13_lv_nmos w=10u l=0.2u ng=1   $ one pair finger, 250 uA
xmrl vdda rgate replica vss sg13_hv_nmos w=8u l=0.45u ng=1    $ one load finger, drain on vdda as in the pre-amplifier
xrrg vrail rgate vss rppd w=2u l=2u b=0                  $ as the load gate resistor
xmrt rtail irail rfoot vss sg13_lv_nmos w=12.5u l=0.5u ng=5   $ 250 uA, tail finger density
xmrf rfoot pdhb vss vss sg13_hv_nmos w=12.5u l=0.45u ng=5     $ footer, same density
xmd irail irail dfoot vss sg13_lv_nmos w=5u l=0.5u ng=2  $ diode, 100 uA
xmdf dfoot pdhb vss vss sg13_hv_nmos w=5u l=0.45u ng=2   $ diode footer
xmk irail pdl vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ park
xrs replica sense vss rhigh w=1u l=7u b=0                $ 10 kohm, lets the loop bench force the sense

* TARGET, THREE QUARTERS OF VDDA
* A resistor ratio holds to well under 1%, while an absolute rppd value spreads 10 %
* and would move a current-times-resistor target out of the 0.80 to 0.90 V window.
* The window's ceiling follows vdda less the load overdrive, so a fraction of vdda tracks it.
xrt1 vdda target vss rhigh w=1u l=17u b=0                $ 25 kohm
xrt2 target t2 vss rhigh w=1u l=17u b=0                  $ 25 kohm
xrt3 t2 t3 vss rhigh w=1u l=17u b=0                      $ 25 kohm
xrt4 t3 tsink vss rhigh w=1u l=17u b=0                   $ 25 kohm
xmtf tsink pdhb vss vss sg13_hv_nmos w=2u l=0.45u ng=1   $ footer, 12 uA

* ERROR AMPLIFIER BIAS
xmbm bsink irail bfoot vss sg13_lv_nmos w=2.5u l=0.5u ng=1  $ 50 uA
xmbf bfoot pdhb vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1  $ footer
* The cascode's gate is on the park level, which is vdda while vdda is present, so that with vdda absent it does
* not hold the parked pbias, at vddh, from drain to gate.
xmbc pbias vpark bsink vss sg13_hv_nmos w=10u l=0.45u ng=2 $ holds the lv drain below vdda
xmpb pbias pbias vddh vddh sg13_hv_pmos w=16u l=1u ng=4  $ diode, 50 uA
xpbiascap pbias vddh cap_cmim w=8u l=8u                $ 0.1 pF, decoupled to vddh

* ERROR AMPLIFIER
xmpt ptail pbias vddh vddh sg13_hv_pmos w=16u l=1u ng=4  $ 50 uA
xmpa da sense ptail vddh sg13_hv_pmos w=16u l=1u ng=4    $ sense input, 25 uA
xmpr db target ptail vddh sg13_hv_pmos w=16u l=1u ng=4   $ target input, 25 uA
xmna da da vss vss sg13_hv_nmos w=4u l=1u ng=2           $ diode, 25 uA
xmnb db db vss vss sg13_hv_nmos w=4u l=1u ng=2           $ diode, 25 uA
xmnc pgate da vss vss sg13_hv_nmos w=16u l=1u ng=8       $ 100 uA, mirror gain 4
xmno vrail db vss vss sg13_hv_nmos w=16u l=1u ng=8       $ pull-down, 100 uA
xmpd pgate pgate vddh vddh sg13_hv_pmos w=32u l=1u ng=8  $ diode, 100 uA
xmpo vrail pgate vddh vddh sg13_hv_pmos w=32u l=1u ng=8  $ pull-up, 100 uA
xcd vrail vss cap_cmim w=28u l=28u                       $ 1.2 pF decoupling

* SOURCE HOLD
* Until the replica passes half of vdda the steering pair cannot steer, so hold keeps the PMOS source's gate at vddh
* and a channel woken with data low stays dark. vcn charges only from a 50 uA branch on the source's gate, so it
* sags while the source is held and would then trail the source by some 40 ns, and the steering pair would leak light
* until it came up. park therefore puts vcn on the preset level below before the source is released.
xholdtail comparetail pbias vddh vddh sg13_hv_pmos w=4u l=1u ng=1  $ 12.5 uA, a quarter of the amplifier tail
xholdtap comparemirror t2 comparetail vddh sg13_hv_pmos w=4u l=1u ng=1 $ tap input, 0.5 of vdda
xholdreplica compareout replica comparetail vddh sg13_hv_pmos w=4u l=1u ng=1 $ replica input
xholddiode comparemirror comparemirror vss vss sg13_hv_nmos w=2u l=1u ng=1 $ mirror load
xholdmirror compareout comparemirror vss vss sg13_hv_nmos w=2u l=1u ng=1 $ compareout high while the replica is low
xholdload holdgate pbias vddh vddh sg13_hv_pmos w=4u l=1u ng=1     $ 12.5 uA, second stage
xholddown holdgate compareout vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ beats the load from compareout near 1 V
xholdingup holding holdgate vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ buffer, minimum size
xholdingdown holding holdgate vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ buffer, minimum size
xreleasedup released holding vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ buffer, minimum size
xreleaseddown released holding vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ buffer, minimum size

* Once the replica is up, park takes vcn to the preset level, the source is released about 14 ns later, and park
* falls about 14 ns after that. The driver stays unparked while the rail starts, because parked awake it
* loses vcp's pull-up, and vcp, decoupled with 6 pF, then needs some 200 ns to come back.
xsourcedelayres released sourcedelayed vss rppd w=0.5u l=380u b=0  $ 200 kohm
xsourcedelaycap sourcedelayed vss cap_cmim w=8u l=8u               $ 0.1 pF, tau 20 ns
xsourcebufferup sourcebuffer sourcedelayed vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ buffer, minimum size
xsourcebufferdown sourcebuffer sourcedelayed vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ buffer, minimum size
xholdswitchup holdswitch sourcebuffer vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 $ buffer
xholdswitchdown holdswitch sourcebuffer vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ buffer
xhold hold holdswitch vddh vddh sg13_hv_pmos w=4u l=0.4u ng=1      $ source gate within 0.4 V of vddh at 200 uA
xparkdelayres released parkdelayed vss rppd w=0.5u l=380u b=0      $ 200 kohm
xparkdelaycap parkdelayed vss cap_cmim w=11.3u l=11.3u             $ 0.2 pF, tau 40 ns
xparkbufferup parkbuffer parkdelayed vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ low while parkdelayed is high
xparkbufferdown parkbuffer parkdelayed vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum size
xwindowupa windowb released vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ nand of released and parkbuffer
xwindowupb windowb parkbuffer vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum size
xwindowdowna windowb released windowmid vss sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum size
xwindowdownb windowmid parkbuffer vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum size
* park is the nand of pdhb and windowb, so pdhb takes it high at assertion without the delay.
xparkwindowup park windowb vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 $ drives the driver's three park gates
xparkawakeup park pdhb vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1     $ as its partner
xparkwindowdown park windowb parkmid vss sg13_hv_nmos w=2u l=0.45u ng=1 $ as its partner
xparkawakedown parkmid pdhb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ as its partner

* PARK LEVEL PRESET
* While the driver is parked awake, its park level is a copy of vcn instead of vpark, so vcn and vcp start near their
* own levels when park falls. Two copies of the driver's vcn leg, the driver's own leg and its vcp sink share 200 uA.
xpresetupa presetb park vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1    $ nand of park and pdhb, minimum size
xpresetupb presetb pdhb vddh vddh sg13_hv_pmos w=1u l=0.4u ng=1    $ minimum size
xpresetdowna presetb park presetmid vss sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum size
xpresetdownb presetmid pdhb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum size
xpresetsource presetfeed pbias vddh vddh sg13_hv_pmos w=64u l=1u ng=16 $ 200 uA, 4 times the diode
xpresetswitch preset presetb presetfeed vddh sg13_hv_pmos w=20u l=0.4u ng=2 $ cuts the source once park falls
xpresetres preset presetleg vss rppd w=2u l=67u b=0               $ two of the driver's vcn resistor
xpresetdiode presetleg presetleg vss vss sg13_hv_nmos w=3u l=0.45u ng=2 $ two of the driver's vcn replica
xpresetpass parklevel presetb preset vddh sg13_hv_pmos w=10u l=0.4u ng=1 $ passes the copy while presetting
xvparkpass parklevel presetb vpark vss sg13_hv_nmos w=10u l=0.45u ng=1 $ passes vpark otherwise

* POWER-DOWN PARKING
xkb pbias pdhb vddh vddh sg13_hv_pmos w=0.5u l=0.4u ng=1 $ park switch, small for little kick
xkp pgate pdhb vddh vddh sg13_hv_pmos w=0.5u l=0.4u ng=1 $ park switch, small for little kick
xka da pdl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ park switch, small for little kick
xkd db pdl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ park switch, small for little kick
xkr vrail pdh vss vss sg13_hv_nmos w=1u l=0.45u ng=1     $ pulls vrail to vss, small for little kick
xkq replica pdl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ holds the sense low, so it does not kick the amplifier at release
* compareout is parked high, so at release xholddown holds holdgate at vss against the kicks of the waking
* comparator, which would otherwise pull it below vss, where the hold switch would see more than vddh from gate to
* source. Both parks turn off slowly, so their channel charge drains to their sources. holdgate's own park serves
* with vdda absent.
xholdparkres pdh holdpark vss rppd w=0.5u l=190u b=0               $ 100 kohm
xholdparkcap holdpark vss cap_cmim w=5u l=5u                       $ 37 fF, tau 4 ns
xholdpark holdgate holdpark vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hold asserted asleep
xcomparepark compareout holdpark vdda vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ to vdda, where the tap sits asleep, so no path

* WIRES
cwr vrail vss 20f                                        $ estimated wire load
cwi irail vss 5f                                         $ estimated wire load
cwc level vss 5f                                         $ estimated wire load
cwh holdswitch vss 20f                                   $ estimated wire load, the hold switch sits at the driver
cwp park vss 20f                                         $ estimated wire load, to the driver
cwl parklevel vss 20f                                    $ estimated wire load, to the driver
.ends ricsel_rail
