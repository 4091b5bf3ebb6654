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
* The tolerance stays at reltol 1e-4, since every looser one tried moves the printed edges by more than 0.5 ps.
* Largest change over the 30 paired samples at tt and at ss_hot, commit 98b48ad:
*   reltol 3e-4   modulation 0.06 and 0.06%, mean 0.04 and 0.04%, rise 0.4 and 0.3 ps, fall 2.7 and 3.2 ps,
*                 duty cycle 1.4 and 1.3 ps, modulation sigma 0.3 and 0.4% of itself, 8 and 23% less CPU time
*   reltol 1e-3   modulation 0.13 and 0.11%, mean 0.11 and 0.12%, rise 2.4 and 2.3 ps, fall 7.4 and 8.6 ps,
*                 duty cycle 2.8 and 3.2 ps, modulation sigma 0.3 and 0.3%, 13 and 44% less
*   chgtol 1e-13  at tt only: modulation 0.09%, mean 0.06%, rise 1.9 ps, fall 3.9 ps, duty cycle 0.9 ps,
*                 modulation sigma 0.4%, 25% less
tran 1p $&stop_time 0 2n
let ivcsel = i(v.xvcsel.vjunction)
wrdata match_wave.txt ivcsel
quit
.endc
.end
