* ARRAY FIXTURE
* Each array deck includes its stimulus, then this: the macro, its package, its sources and its VCSELs.
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel4.sp
.include parts.inc
.include package.inc

* SUPPLIES THROUGH THE PACKAGE
vvdda vdda_bench 0 {vdd}
vvddh vddh_bench 0 {vddh}
xpackage vdda_bench vddh_bench vdda vddh vss cathode package

* INPUTS
xsource0 data0 inp0 inn0 input_source
xsource1 data1 inp1 inn1 input_source
xsource2 data2 inp2 inn2 input_source
xsource3 data3 inp3 inn3 input_source
xreference vdda_bench iref reference_source

* Released at {release} with a 100 ps edge, swinging to the corner's vdda; en0 to en3 come with the stimulus.
vpd pd 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
xdut inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 en0 en1 en2 en3 pd iref out0 out1 out2 out3 vdda vddh vss ricsel4

* VCSELS ON ONE CATHODE
xvcsel0 out0 cathode vcsel_cathode
xvcsel1 out1 cathode vcsel_cathode
xvcsel2 out2 cathode vcsel_cathode
xvcsel3 out3 cathode vcsel_cathode

.save i(v.xvcsel0.vjunction) i(v.xvcsel1.vjunction) i(v.xvcsel2.vjunction) i(v.xvcsel3.vjunction)
.save i(vvdda) i(vvddh) v(vddh) v(vss)
.csparam stop_time={stop_time}
.csparam measured_start={measured_start}
.csparam measured_stop={measured_stop}

* FIGURES
.meas tran idda avg i(vvdda) from={measured_start} to={measured_stop}
.meas tran iddh avg i(vvddh) from={measured_start} to={measured_stop}
.meas tran power_mw param='-(idda*vdd+iddh*vddh)*1e3'

.control
set wr_singlescale
set wr_vecnames
* As prbs, the largest step is left to the truncation error.
tran 1p $&stop_time 0 1n
let ivcsel0 = i(v.xvcsel0.vjunction)
let ivcsel1 = i(v.xvcsel1.vjunction)
let ivcsel2 = i(v.xvcsel2.vjunction)
let ivcsel3 = i(v.xvcsel3.vjunction)
wrdata array_wave.txt ivcsel0 ivcsel1 ivcsel2 ivcsel3
let die_supply = v(vddh)-v(vss)
meas tran die_supply_low min die_supply from=measured_start to=measured_stop
meas tran die_supply_high max die_supply from=measured_start to=measured_stop
let die_supply_pp_mv = (die_supply_high-die_supply_low)*1e3
print die_supply_pp_mv
quit
.endc
