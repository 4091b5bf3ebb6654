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

* Levels and the mean hold at reltol 1e-3. Against 1e-4, over the 30 paired samples at commit 98b48ad, modulation
* moved by at most 0.13% at tt, 0.11% at ss_hot and 0.22% at ff_hot (commit 3780523), the mean by 0.11, 0.12 and
* 0.11%, and the modulation's sigma at tt, where its row reads it, by 0.3% of itself, for 13% less CPU time at tt and
* 44% at ss_hot. The edges moved by up to 8.6 ps, which is why match prints none.
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
* match judges levels and the mean, not edges, so it prints those alone and leaves the largest step to the truncation
* error. Against a 100 ps step, modulation moved by 0.12% at tt and 0.08% at ss_hot and the mean by 0.01%, in about
* half the time.
tran 1p $&stop_time 0 2n
let ivcsel = i(v.xvcsel.vjunction)
wrdata match_wave.txt ivcsel
quit
.endc
.end
