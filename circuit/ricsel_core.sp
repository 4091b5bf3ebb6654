.subckt ricsel_core iref pd ngate ncasc pgate pcasc pdh pdhb delayed kickoff vpark vdda vddh vss

* REFERENCE
* The diode closes through a switch, so the pin floats to vdda asleep and draws nothing.
xref ngate ngate vss vss sg13_lv_nmos w=10u l=4u ng=2                     $ 50 uA, unit, sigma 0.6 mV
xrefswitch iref pdhb ngate vss sg13_hv_nmos w=4u l=0.45u ng=1            $ 20 mV drop
xngatepark ngate pdh vss vss sg13_hv_nmos w=2u l=0.45u ng=1              $ park to vss

* NMOS MASTER
xsink sinkdrain ngate vss vss sg13_lv_nmos w=20u l=4u ng=4               $ 100 uA into PMOS master
xsinkcascode pcasc ncasc sinkdrain vss sg13_hv_nmos w=40u l=1u ng=8 $ cascode density of the replica

* NMOS CASCODE GATE
* A replica stack puts every lv drain at the reference VGS, because lv current moves 1.5% per 100 mV of VDS.
xreplica replicadrain replicadrain vss vss sg13_lv_nmos w=5u l=4u ng=1    $ 25 uA, unit density
xreplicacascode ncasc ncasc replicadrain vss sg13_hv_nmos w=10u l=1u ng=2 $ cascode density
xreplicafeed replicamid pgate vddh vddh sg13_hv_pmos w=12u l=2u ng=2     $ 25 uA
xreplicafeedcascode ncasc pcasc replicamid replicamid sg13_hv_pmos w=12u l=0.5u ng=2 $ matches its feed
xtrickle ncasc pdh vddh vddh sg13_hv_pmos w=0.5u l=20u ng=1             $ about 1 uA, breaks the start-up deadlock
xncascpark ncasc pdh vss vss sg13_hv_nmos w=2u l=0.45u ng=1              $ park to vss

* WAKE KICK
* For about 10 ns after release the kick pushes charge into ngate and ncasc and pulls pcasc and pgate down,
* since the reference alone takes 40 ns to charge ngate and the PMOS gates wait on both.
* The PMOS kicks also carry the charge of the gates' decoupling to vddh. Each tap kicks its own gates' share from
* delayed and kickoff, so the lines wake alike under one tap or four.
xkickres pdh delayed vss rppd w=0.5u l=190u b=0                           $ 100 kohm
xkickcap delayed vss cap_cmim w=8u l=8u                                   $ 0.1 pF, tau 10 ns
xkickoffup kickoff delayed vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 $ drives the pass gates of four taps
xkickoffdown kickoff delayed vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ drives the pass gates of four taps
xncasckickon ncasckick pdh vddh vddh sg13_hv_pmos w=1u l=4u ng=1         $ about 20 uA, the core's share
xncasckick ncasc kickoff ncasckick ncasckick sg13_hv_pmos w=2u l=0.4u ng=1 $ passes the kick
xngatekickon ngatekick pdh vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1       $ half the one-tap kick, the core's share
xngatekick ngate kickoff ngatekick ngatekick sg13_hv_pmos w=8u l=0.4u ng=1 $ passes the kick
xpcasckickon pcasckick pdhb vss vss sg13_hv_nmos w=1u l=5u ng=1          $ about 50 uA, the core's share
xpcasckick pcasc delayed pcasckick vss sg13_hv_nmos w=0.75u l=0.45u ng=1 $ tapers with the delay, its share
xpgatekickon pgatekick pdhb vss vss sg13_hv_nmos w=1u l=4u ng=1          $ about 60 uA, the core's share
xpgatekick pgate delayed pgatekick vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ tapers with the delay, its share

* PMOS MASTER
xmaster pgate pgate vddh vddh sg13_hv_pmos w=48u l=2u ng=8               $ 100 uA, overdrive 0.4 V
xmastercascode pcasc pcasc pgate pgate sg13_hv_pmos w=48u l=0.5u ng=8    $ own well, no body effect
xpgatepark pgate pdhb vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1            $ park to vddh
xpcascpark pcasc pdhb vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1            $ park to vddh
* The PMOS gates are decoupled to vddh, so their currents hold while vddh ripples.
xpgatecap pgate vddh cap_cmim w=8u l=8u                                   $ 0.1 pF, ten times the wire load
xpcasccap pcasc vddh cap_cmim w=8u l=8u                                   $ 0.1 pF, above the cascodes' Cgd

* INPUT INVERTER
xinputup wake pd vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 $ drives one shifter gate
xinputdown wake pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ drives one shifter gate

* LEVEL SHIFTER
xshiftsleepup sleep wakehigh vddh vddh sg13_hv_pmos w=1u l=1u ng=1       $ weak, pull-downs win at vdda 1.14 V
xshiftwakeup wakehigh sleep vddh vddh sg13_hv_pmos w=1u l=1u ng=1 $ as its partner
xshiftsleepdown sleep wake vss vss sg13_hv_nmos w=8u l=0.45u ng=2 $ beats the 1 um pull-up at 1.14 V
xshiftwakedown wakehigh pd vss vss sg13_hv_nmos w=8u l=0.45u ng=2 $ beats the 1 um pull-up at 1.14 V

* VDDA ABSENT DETECTOR
* The capacitor sets absent high when vddh ramps up alone. If vdda is lost while awake, the bleed lifts
* absent within 2.5 us. It flows only while awake, and its long devices are gated by vdda,
* so it draws about 20 nA with vdda present and three times that once vdda is gone.
* The switch sits next to absent, so the long gates cannot couple a falling vdda into absent.
xabsentdown absent vdda vss vss sg13_hv_nmos w=2u l=1u ng=1              $ beats the holder at vdda 1.14 V
xabsentleak absent vddh vddh vddh sg13_hv_pmos w=20u l=0.4u ng=2         $ leakage tip
xbleedupper bleedmid vdda vddh vddh sg13_hv_pmos w=0.3u l=200u ng=1      $ 16 to 26 nA awake
xbleedlower bleedlow vdda bleedmid vddh sg13_hv_pmos w=0.3u l=200u ng=1  $ 51 to 74 nA without vdda
xbleedswitch absent pdh bleedlow vddh sg13_hv_pmos w=0.3u l=0.4u ng=1    $ off asleep
xabsenthold absent absentb vddh vddh sg13_hv_pmos w=0.5u l=10u ng=1      $ weak holder, 4 uA
xabsentbup absentb absent vddh vddh sg13_hv_pmos w=0.5u l=1u ng=1 $ weak, holder inverter
xabsentbdown absentb absent vss vss sg13_hv_nmos w=2u l=0.45u ng=1       $ low trip point
xabsentcap absent vddh cap_cmim w=3u l=3u                                 $ 14 fF
xabsentforce wakehigh absent vss vss sg13_hv_nmos w=4u l=0.45u ng=1       $ beats xshiftwakeup

* PDH AND PDHB DRIVERS
* The channels' own power-down signals come from their taps, so these drive the core and the taps' gates only.
xsleepbufup sleepbuf sleep vddh vddh sg13_hv_pmos w=4u l=0.4u ng=1 $ first stage of the pdh driver
xsleepbufdown sleepbuf sleep vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ first stage of the pdh driver
xpdhup pdh sleepbuf vddh vddh sg13_hv_pmos w=12u l=0.4u ng=2             $ 0.2 pF with four taps
xpdhdown pdh sleepbuf vss vss sg13_hv_nmos w=6u l=0.45u ng=1 $ 0.2 pF in under 1 ns
xwakebufup wakebuf wakehigh vddh vddh sg13_hv_pmos w=4u l=0.4u ng=1 $ first stage of the pdhb driver
xwakebufdown wakebuf wakehigh vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ first stage of the pdhb driver
xpdhbup pdhb wakebuf vddh vddh sg13_hv_pmos w=12u l=0.4u ng=2            $ 0.2 pF with four taps
xpdhbdown pdhb wakebuf vss vss sg13_hv_nmos w=6u l=0.45u ng=1 $ 0.2 pF in under 1 ns

* WIRES
ciref iref vss 20f    $ estimated wire load
cpd pd vss 20f        $ estimated wire load
cpdh pdh vss 60f      $ estimated wire load, four taps
cpdhb pdhb vss 60f    $ estimated wire load, four taps
cngate ngate vss 10f  $ estimated wire load
cpgate pgate vss 10f  $ estimated wire load
cpcasc pcasc vss 10f  $ estimated wire load
cncasc ncasc vss 10f  $ estimated wire load
cdelayed delayed vss 10f  $ estimated wire load
ckickoff kickoff vss 20f  $ estimated wire load

* PARK LEVEL
* vpark is the level that the driver parks vcn and vcp to. It is vdda while vdda is present. With vdda absent a
* ladder on vddh holds it at 0.5 to 0.7 V, so the dummy cascode never holds vddh from drain to gate.
* The follower copies the replica diode and lifts vcn from 0 V. The wide diode below takes the charge of vcp, which
* sits near vddh when parking starts, so vcn is not dragged up with it.
xparkpass vpark absentb vdda vss sg13_hv_nmos w=2u l=0.45u ng=1          $ passes vdda, off without it
xparkup parktop absentb vddh vddh sg13_hv_pmos w=1u l=1u ng=1            $ ladder switch, off with vdda present
xparkdiode parkgate parkgate parktop vddh sg13_hv_pmos w=0.5u l=60u ng=1 $ ladder of 40 to 120 nA
xparkreplica parkgate parkgate vpark vss sg13_hv_nmos w=0.5u l=60u ng=1  $ follower's VGS
xparkfollower parktop parkgate vpark vss sg13_hv_nmos w=0.5u l=20u ng=1  $ three times the ladder
xparkdown vpark vpark parkfoot vss sg13_hv_nmos w=2u l=1u ng=1          $ sinks 6 pF of vcp within 2 us
xparkfoot parkfoot absent vss vss sg13_hv_nmos w=1u l=1u ng=1            $ ladder switch, off with vdda present
cvpark vpark vss 20f  $ estimated wire load

.ends ricsel_core
