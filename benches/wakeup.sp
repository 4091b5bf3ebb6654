RICSEL wakeup: power-down released at 20 ns with data held high (xhigh) and held low (xlow)
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel.sp
.include parts.inc

* SUPPLIES
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}

* POWER-DOWN
* Released at 20 ns with a 100 ps edge, swinging to the corner's vdda.
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

* DATA HIGH
vdata_high data_high 0 1
xsource_high data_high inp_high inn_high input_source
xreference_high vdda iref_high reference_source
xhigh inp_high inn_high pd iref_high out_high vdda vddh 0 ricsel
xvcsel_high out_high vcsel

* DATA LOW
vdata_low data_low 0 -1
xsource_low data_low inp_low inn_low input_source
xreference_low vdda iref_low reference_source
xlow inp_low inn_low pd iref_low out_low vdda vddh 0 ricsel
xvcsel_low out_low vcsel

.save i(v.xvcsel_high.vjunction) i(v.xvcsel_low.vjunction)

.control
set wr_singlescale
set wr_vecnames
* 330 ns leaves a wake-up at the 200 ns limit its 100 ns of still current before the end. Against a 0.2 ns step,
* a 1 ns step moved both wake times by 0.03 ns at tt in 60% of the time.
* The tolerance stays at reltol 1e-4, since every looser one tried moves the stray charge by more than 0.5%.
* Change at tt and at ss_hot, commit 98b48ad (two runs at 1e-4 differed by 15% in CPU time on the shared machine):
*   reltol 2e-4   stray charge 1.1 and 0.3%, wake times at most 0.08%, final levels 0.001%, 16 and 10% less CPU time
*   reltol 3e-4   stray charge 2.0 and 0.3%, wake times at most 0.08%, final levels 0.001%, 36 and 34% less
*   reltol 1e-3   stray charge 2.4 and 1.9%, wake times at most 0.05 and 0.31%, final levels 0.002%, 51 and 44% less
*   trtol 14      stray charge 1.1 and 0.2%, wake times at most 0.08%, final levels 0.001%, 10 and 10% less
*   chgtol 1e-13  stray charge 0.2 and 1.5%, wake times at most 0.05%, final levels unchanged, 37 and 34% less
tran 10p 330n 0 1n
let ihigh = i(v.xvcsel_high.vjunction)
let ilow = i(v.xvcsel_low.vjunction)
wrdata wakeup_wave.txt ihigh ilow
quit
.endc
.end
