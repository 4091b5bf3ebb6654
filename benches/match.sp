RICSEL match: whole circuit, a sixteen-bit pattern, one mismatch sample a run
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel.sp
.include stimulus/match.inc
.include parts.inc

* SUPPLIES
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}

xsource data inp inn input_source
xreference vdda iref reference_source
xvcsel out vcsel

* Released at {release} with a 100 ps edge, swinging to the corner's vdda.
vpd pd 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
xdut inp inn pd iref out vdda vddh 0 ricsel

.save i(v.xvcsel.vjunction)
.csparam stop_time={stop_time}

.control
set wr_singlescale
set wr_vecnames
* match judges levels and the mean, not edges, so a 100 ps step serves. With it and the 120 ns wait, modulation and
* mean moved by at most 0.13% at tt and ss_hot against a 50 ps step and a 200 ns wait, in half the time.
tran 1p $&stop_time 0 100p
let ivcsel = i(v.xvcsel.vjunction)
wrdata match_wave.txt ivcsel
quit
.endc
.end
