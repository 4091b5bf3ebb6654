RICSEL ripple: whole circuit, PRBS7 with sine ripple on vddh and vdda, settled levels of the VCSEL current
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel.sp
.include stimulus/ripple.inc
.include parts.inc

* SUPPLIES WITH RIPPLE
* 37 and 23 MHz are no whole fraction of the bit rate, so the ripple meets the bits at every phase.
vvdda vdda 0 sin({vdd} 30m 23meg)
vvddh vddh 0 sin({vddh} 50m 37meg)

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
* As prbs, the largest step is left to the truncation error. Against a 20 ps step at tt the ripple figure moved
* by 0.5 uA.
tran 1p $&stop_time 0 1n
let ivcsel = i(v.xvcsel.vjunction)
wrdata ripple_wave.txt ivcsel
quit
.endc
.end
