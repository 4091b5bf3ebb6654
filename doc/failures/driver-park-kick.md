# Driver: VCSEL above the one level at power-down assertion

A sleep and wake bench at ff_hot with data high showed a 100 ps spike to 4.93 mA (5% over the one level) as pdhb fell. The 20 um switch that parks the source gate coupled the 3.3 V pdhb edge into that gate through its own overlap capacitance and pulled it down by about 20 mV.

We cut the switch to 4 um. The spike is now 4.73 mA (0.8% over), and the source gate still parks in a few nanoseconds.
