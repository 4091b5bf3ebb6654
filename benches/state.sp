RICSEL state: whole circuit released with data held high, its settled nets written for the awake benches' nodesets
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel.sp
.include parts.inc

* SUPPLIES
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}

vdata data 0 1
xsource data inp inn input_source
xreference vdda iref reference_source
xvcsel out vcsel

* Released at 2 ns with a 100 ps edge, swinging to the corner's vdda.
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xdut inp inn pd iref out vdda vddh 0 ricsel

.control
set filetype=ascii
* vcp, decoupled with 6 pF, still moves 150 ns after the release, so the run goes on to 300 ns and keeps its last 0.1 ns.
tran 10p 300n 299.9n 1n
write state.raw
quit
.endc
.end
