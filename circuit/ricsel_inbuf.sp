.subckt ricsel_inbuf inp inn bp bn ibuf pdl pdhb vdda vss

* TERMINATIONS
xrtp vdda inp vss rppd w=6u l=0.88u b=0                 $ 50 ohm
xrtn vdda inn vss rppd w=6u l=0.88u b=0                 $ 50 ohm

* LOADS
xrbp vdda bp vss rppd w=4u l=1.5u b=0                   $ 115 ohm, drop 0.13 V at ss
xrbn vdda bn vss rppd w=4u l=1.5u b=0                   $ 115 ohm

* PAIR
xmp bn inp tail vss sg13_lv_nmos w=80u l=0.13u ng=16     $ 1 mA, gain 1.2 into 115 ohm
xmn bp inn tail vss sg13_lv_nmos w=80u l=0.13u ng=16     $ 1 mA

* TAIL
* The footers sit under the mirror sources, so that an on footer holds its drain at vss.
* Between two floating nodes a footer's channel charge kicked the tail above 1.5 V at release.
xmt tail ibuf foot vss sg13_lv_nmos w=100u l=0.5u ng=40  $ 2 mA, 20 x ibuf
xmf foot pdhb vss vss sg13_hv_nmos w=100u l=0.45u ng=40  $ footer, 30 mV at 20 uA/um
xmd ibuf ibuf dfoot vss sg13_lv_nmos w=5u l=0.5u ng=2    $ diode, 100 uA
xmdf dfoot pdhb vss vss sg13_hv_nmos w=5u l=0.45u ng=2   $ diode footer, same density
xmk ibuf pdl vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ park

* WIRES
cwp inp vss 20f                                         $ estimated wire load
cwn inn vss 20f                                         $ estimated wire load
cwbp bp vss 20f                                         $ estimated wire load
cwbn bn vss 20f                                         $ estimated wire load
cwi ibuf vss 5f                                         $ estimated wire load
.ends ricsel_inbuf
