RICSEL sleep4: the array with power-down held and every channel enabled, supply currents drawn late in a transient
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel4.sp
.include parts.inc

* SUPPLIES
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}
vpd pd 0 {vdd}
ven en 0 {vdd}
* Every leg sits at the common mode, so no termination current has to be cancelled out of vdda at the 1e-4 tolerance.
vdata data 0 0

* ARRAY
xsource0 data inp0 inn0 input_source
xsource1 data inp1 inn1 input_source
xsource2 data inp2 inn2 input_source
xsource3 data inp3 inn3 input_source
xreference vdda iref reference_source
xdut inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 en en en en pd iref out0 out1 out2 out3 vdda vddh 0 ricsel4
xvcsel0 out0 vcsel
xvcsel1 out1 vcsel
xvcsel2 out2 vcsel
xvcsel3 out3 vcsel

.tran 1n 1u 0 10n

* FIGURES
* Each rail counts as current drawn. The current that the input legs push in returns through vdda, so it is added
* back.
.param late=0.8u
.meas tran ida avg i(vvdda) from={late} to=1u
.meas tran idh avg i(vvddh) from={late} to=1u
.meas tran iinp0 avg i(v.xsource0.vinp) from={late} to=1u
.meas tran iinn0 avg i(v.xsource0.vinn) from={late} to=1u
.meas tran iinp1 avg i(v.xsource1.vinp) from={late} to=1u
.meas tran iinn1 avg i(v.xsource1.vinn) from={late} to=1u
.meas tran iinp2 avg i(v.xsource2.vinp) from={late} to=1u
.meas tran iinn2 avg i(v.xsource2.vinn) from={late} to=1u
.meas tran iinp3 avg i(v.xsource3.vinp) from={late} to=1u
.meas tran iinn3 avg i(v.xsource3.vinn) from={late} to=1u
.meas tran ivcsel0 avg i(v.xvcsel0.vjunction) from={late} to=1u
.meas tran ivcsel1 avg i(v.xvcsel1.vjunction) from={late} to=1u
.meas tran ivcsel2 avg i(v.xvcsel2.vjunction) from={late} to=1u
.meas tran ivcsel3 avg i(v.xvcsel3.vjunction) from={late} to=1u
.meas tran inputs param='iinp0+iinn0+iinp1+iinn1+iinp2+iinn2+iinp3+iinn3'
.meas tran isleep_vdda_ua param='(-ida+inputs)*1e6'
.meas tran isleep_vddh_ua param='-idh*1e6'
.meas tran isleep_ua param='max(isleep_vdda_ua,0)+max(isleep_vddh_ua,0)'
.meas tran vcsel_ua param='max(max(abs(ivcsel0),abs(ivcsel1)),max(abs(ivcsel2),abs(ivcsel3)))*1e6'
.end
