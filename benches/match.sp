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

* AWAKE FROM THE START
* The operating point is taken with pd low. The nodesets, from the settled macro, lead the solver past the level
* shifter's half-way state; the wake-up itself is the wakeup bench's.
.include states/ricsel.inc
vpd pd 0 0
xdut inp inn pd iref out vdda vddh 0 ricsel

.save i(v.xvcsel.vjunction)
.csparam stop_time={stop_time}

.control
set wr_singlescale
set wr_vecnames
* match judges levels and the mean, not edges, so the largest step is left to the truncation error. Against a 100 ps
* step, modulation moved by 0.12% at tt and 0.08% at ss_hot and the mean by 0.01%, in about half the time.
tran 1p $&stop_time 0 2n
let ivcsel = i(v.xvcsel.vjunction)
wrdata match_wave.txt ivcsel
quit
.endc
.end
