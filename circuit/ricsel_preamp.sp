.subckt ricsel_preamp bp bn sp sn ipre vrail pdl pdhb vdda vss

* ACTIVE-INDUCTOR LOADS
* With 0.3 V across it at ss, the hv load carries 31 uA/um only with vrail near 2.2 V.
xmlp vdda gp sp vss sg13_hv_nmos w=80u l=0.45u ng=10    $ 2.5 mA, 1/gm about 70 ohm
xmln vdda gn sn vss sg13_hv_nmos w=80u l=0.45u ng=10    $ 2.5 mA
xrgp vrail gp vss rppd w=2u l=2u b=0                    $ 300 ohm, 1.6 dB peak, 1.5 x bandwidth
xrgn vrail gn vss rppd w=2u l=2u b=0                    $ 300 ohm

* PAIR
xmp sn bp tail vss sg13_lv_nmos w=100u l=0.2u ng=10      $ 2.5 mA, gain 1.5, lower threshold at 0.2 um
xmn sp bn tail vss sg13_lv_nmos w=100u l=0.2u ng=10      $ 2.5 mA

* TAIL
xmt tail ipre foot vss sg13_lv_nmos w=250u l=0.5u ng=100 $ 5 mA, 50 x ipre
xmf foot pdhb vss vss sg13_hv_nmos w=250u l=0.45u ng=100 $ footer under the source, 30 mV
xmd ipre ipre dfoot vss sg13_lv_nmos w=5u l=0.5u ng=2    $ diode, 100 uA
xmdf dfoot pdhb vss vss sg13_hv_nmos w=5u l=0.45u ng=2   $ diode footer, same density
xmk ipre pdl vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ park

* WIRES
cwbp bp vss 10f                                         $ estimated wire load
cwbn bn vss 10f                                         $ estimated wire load
cwsp sp vss 20f                                         $ estimated wire load
cwsn sn vss 20f                                         $ estimated wire load
cwr vrail vss 10f                                       $ estimated wire load
cwi ipre vss 5f                                         $ estimated wire load
.ends ricsel_preamp
