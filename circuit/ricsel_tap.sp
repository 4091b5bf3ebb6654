.subckt ricsel_tap en ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff ibuf ipre irail imod ibias pdl pdlb pdh pdhb vdda vddh vss

* Every mirror here has its gate on a line shared by the channels, so it conducts whenever the core is awake and
* is steered at its cascode's drain, between the channel and a dump at the channel's diode level.

* FRONT END OUTPUTS
xbuf bufmid pgate vddh vddh sg13_hv_pmos w=48u l=2u ng=8                  $ ibuf 100 uA
xbufcascode bufdrain pcasc bufmid bufmid sg13_hv_pmos w=48u l=0.5u ng=8 $ as the master cascode
xbufout bufdrain pdhb ibuf vss sg13_hv_nmos w=4u l=0.45u ng=1             $ 40 mV at 100 uA
xbufdump bufdrain pdh dump vss sg13_hv_nmos w=4u l=0.45u ng=1 $ as its output switch
xpre premid pgate vddh vddh sg13_hv_pmos w=48u l=2u ng=8                  $ ipre 100 uA
xprecascode predrain pcasc premid premid sg13_hv_pmos w=48u l=0.5u ng=8 $ as the master cascode
xpreout predrain pdhb ipre vss sg13_hv_nmos w=4u l=0.45u ng=1             $ 40 mV at 100 uA
xpredump predrain pdh dump vss sg13_hv_nmos w=4u l=0.45u ng=1 $ as its output switch
xrail railmid pgate vddh vddh sg13_hv_pmos w=48u l=2u ng=8                $ irail 100 uA
xrailcascode raildrain pcasc railmid railmid sg13_hv_pmos w=48u l=0.5u ng=8 $ as the master cascode
xrailout raildrain pdhb irail vss sg13_hv_nmos w=4u l=0.45u ng=1          $ 40 mV at 100 uA
xraildump raildrain pdh dump vss sg13_hv_nmos w=4u l=0.45u ng=1 $ as its output switch
xdump dump dump vss vss sg13_lv_nmos w=15u l=0.5u ng=6                    $ 300 uA at the channel diodes' density

* DRIVER OUTPUTS
* The power control's DAC units will join imod and ibias at the steered drains, beside these mirrors.
xmod modmid pgate vddh vddh sg13_hv_pmos w=96u l=2u ng=16                 $ imod 200 uA
xmodcascode moddrain pcasc modmid modmid sg13_hv_pmos w=96u l=0.5u ng=16 $ twice the master cascode
xmodout moddrain pdhb imod vss sg13_hv_nmos w=8u l=0.45u ng=1             $ 40 mV at 200 uA
xmoddump moddrain pdh moddump vss sg13_hv_nmos w=8u l=0.45u ng=1 $ as its output switch
xmoddiode moddump moddump vss vss sg13_lv_nmos w=50u l=0.8u ng=5 $ as the driver's modulation diode
xbias biasdrain ngate vss vss sg13_lv_nmos w=40u l=4u ng=8                $ ibias 200 uA
xbiascascode biassteer ncasc biasdrain vss sg13_hv_nmos w=80u l=1u ng=16 $ cascode density of the replica
xbiasout biassteer pdh ibias ibias sg13_hv_pmos w=16u l=0.4u ng=2 $ own well, body effect starved it at ss_cold
xbiasdump biassteer pdhb biasdump biasdump sg13_hv_pmos w=16u l=0.4u ng=2 $ as its output switch
xbiasdiode biasdump biasdump vddh vddh sg13_hv_pmos w=26u l=0.6u ng=4 $ as the driver's source reference

* WAKE KICK
* The charge that this tap's gates need at release, on the core's release signals, never on en.
xncasckickon ncasckick core_pdh vddh vddh sg13_hv_pmos w=1u l=2.5u ng=1  $ about 32 uA, this tap's share
xncasckick ncasc kickoff ncasckick ncasckick sg13_hv_pmos w=2u l=0.4u ng=1 $ passes the kick
xngatekickon ngatekick core_pdh vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1  $ half the one-tap kick, this tap's share
xngatekick ngate kickoff ngatekick ngatekick sg13_hv_pmos w=8u l=0.4u ng=1 $ passes the kick
xpcasckickon pcasckick core_pdhb vss vss sg13_hv_nmos w=1u l=3u ng=1     $ about 80 uA, this tap's share
xpcasckick pcasc delayed pcasckick vss sg13_hv_nmos w=1.25u l=0.45u ng=1 $ its share of the taper
xpgatekickon pgatekick core_pdhb vss vss sg13_hv_nmos w=1u l=1u ng=1     $ about 220 uA, this tap's share
xpgatekick pgate delayed pgatekick vss sg13_hv_nmos w=1.6u l=0.45u ng=1 $ its share of the taper

* ENABLE INPUT
xinputup disable en vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 $ drives one shifter gate
xinputdown disable en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ drives one shifter gate

* ENABLE LEVEL SHIFTER
* Without vdda both pull-downs are off and the pair keeps its state, while the core's pdhb puts the channel to sleep.
xshiftoffup disabled enabled vddh vddh sg13_hv_pmos w=1u l=1u ng=1       $ weak, pull-downs win at vdda 1.14 V
xshiftonup enabled disabled vddh vddh sg13_hv_pmos w=1u l=1u ng=1 $ as its partner
xshiftoffdown disabled en vss vss sg13_hv_nmos w=8u l=0.45u ng=2 $ beats the 1 um pull-up at 1.14 V
xshiftondown enabled disable vss vss sg13_hv_nmos w=8u l=0.45u ng=2 $ beats the 1 um pull-up at 1.14 V

* CHANNEL POWER-DOWN
* The channel sleeps unless the core is awake and en is high.
xsleepcoreup sleep core_pdhb vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 $ drives one inverter
xsleepenup sleep enabled vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 $ drives one inverter
xsleepcoredown sleep core_pdhb sleepfoot vss sg13_hv_nmos w=4u l=0.45u ng=1 $ twice, for the series pair
xsleependown sleepfoot enabled vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ twice, for the series pair
xawakeup awake sleep vddh vddh sg13_hv_pmos w=8u l=0.4u ng=2 $ drives both driver stages
xawakedown awake sleep vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ drives both driver stages

* PDH AND PDHB DRIVERS
xpdhup pdh awake vddh vddh sg13_hv_pmos w=12u l=0.4u ng=2                $ 0.3 pF
xpdhdown pdh awake vss vss sg13_hv_nmos w=6u l=0.45u ng=1 $ 0.3 pF in under 1 ns
xwakebufup wakebuf awake vddh vddh sg13_hv_pmos w=8u l=0.4u ng=2 $ first stage of the pdhb driver
xwakebufdown wakebuf awake vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ first stage of the pdhb driver
xpdhbup pdhb wakebuf vddh vddh sg13_hv_pmos w=40u l=0.4u ng=4            $ 1 pF
xpdhbdown pdhb wakebuf vss vss sg13_hv_nmos w=20u l=0.45u ng=2 $ 1 pF in under 1 ns

* PDL AND PDLB DRIVERS
* pdl is taken from pdh, so the vdda signals switch after the vddh ones at assertion.
xlevelup pdlbint pdh vdda vdda sg13_hv_pmos w=16u l=0.4u ng=2 $ pdlb from pdh
xleveldown pdlbint pdh vss vss sg13_hv_nmos w=4u l=0.45u ng=1 $ pdlb from pdh
xpdlup pdl pdlbint vdda vdda sg13_hv_pmos w=40u l=0.4u ng=4               $ 0.2 pF from 1.14 V
xpdldown pdl pdlbint vss vss sg13_hv_nmos w=10u l=0.45u ng=2 $ 0.2 pF in under 1 ns
xpdlbup pdlb pdl vdda vdda sg13_hv_pmos w=40u l=0.4u ng=4 $ 0.2 pF from 1.14 V
xpdlbdown pdlb pdl vss vss sg13_hv_nmos w=10u l=0.45u ng=2 $ 0.2 pF in under 1 ns

* WIRES
cen en vss 20f        $ estimated wire load
cibuf ibuf vss 30f    $ estimated wire load
cipre ipre vss 30f    $ estimated wire load
cirail irail vss 30f  $ estimated wire load
cimod imod vss 30f    $ estimated wire load
cibias ibias vss 30f  $ estimated wire load
cpdl pdl vss 30f      $ estimated wire load
cpdlb pdlb vss 30f    $ estimated wire load
cpdh pdh vss 30f      $ estimated wire load
cpdhb pdhb vss 30f    $ estimated wire load

.ends ricsel_tap
