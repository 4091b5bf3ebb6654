* INPUT LEGS
* Each leg is a 50 ohm Thevenin source at the vdda common mode, swing volts each way open circuit.
.subckt input_source data inp inn
binp inp_open 0 v={vdd}+{swing}*v(data)
binn inn_open 0 v={vdd}-{swing}*v(data)
vinp inp_open inp_source 0
vinn inn_open inn_source 0
rinp inp_source inp 50
rinn inn_source inn 50
.ends input_source

* INPUT LEGS FROM VDDA
* As input_source, but the legs swing with the supply they sit on, so they rise and fall with vdda.
.subckt supplied_source vdda data inp inn
binp inp_open 0 v=v(vdda)*(1+{swing/vdd}*v(data))
binn inn_open 0 v=v(vdda)*(1-{swing/vdd}*v(data))
rinp inp_open inp 50
rinn inn_open inn 50
.ends supplied_source

* REFERENCE
* 50 uA from vdda that stops pushing as the pin nears vdda and sinks at most 50 uA above it, like a mirror's drain,
* so cutting the reference is safe and leaves the pin at vdda.
.subckt reference_source vdda iref
vsense vdda source 0
biref source iref i=50u*tanh((v(source)-v(iref))/0.025)
.ends reference_source

* VCSEL
* 2.2 V and 50 ohm that block reverse current, 850 fF at the anode; vjunction reads the junction current.
.subckt vcsel anode
canode anode 0 850f
vjunction anode junction 0
bjunction junction 0 i=(max(v(junction)-2.2,0)+0.002*ln(1+exp(-abs(v(junction)-2.2)/0.002)))/50
.ends vcsel

* VCSEL WITH ITS OWN CATHODE
* As vcsel, returning to a cathode node rather than to ground, for the array's common cathode.
.subckt vcsel_cathode anode cathode
canode anode cathode 850f
vjunction anode junction 0
bjunction junction cathode i=(max(v(junction,cathode)-2.2,0)+0.002*ln(1+exp(-abs(v(junction,cathode)-2.2)/0.002)))/50
.ends vcsel_cathode
