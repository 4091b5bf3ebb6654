RICSEL powerup: both supplies ramp in 50 ns with pd high, pd released after the 1 us hold (xheld) and 150 ns after the ramp (xearly), data high
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel.sp
.include parts.inc

.param ramp=50n hold=1u early=150n after=330n

* SUPPLIES
* Both from 0 V together, as a board's regulators bring them up.
vvdda vdda 0 pwl(0 0 {ramp} {vdd})
vvddh vddh 0 pwl(0 0 {ramp} {vddh})

* POWER-DOWN
* A driver that swings to vdda, through 200 ohm with a 100 ps edge, high from the start.
vpd_held_control pd_held_control 0 pwl(0 1 {ramp+hold} 1 {ramp+hold+100p} 0)
bpd_held pd_held_open 0 v=v(vdda)*v(pd_held_control)
rpd_held pd_held_open pd_held 200
vpd_early_control pd_early_control 0 pwl(0 1 {ramp+early} 1 {ramp+early+100p} 0)
bpd_early pd_early_open 0 v=v(vdda)*v(pd_early_control)
rpd_early pd_early_open pd_early 200

* RELEASED AFTER THE HOLD
vdata_held data_held 0 1
xsource_held vdda data_held inp_held inn_held supplied_source
xreference_held vdda iref_held reference_source
xheld inp_held inn_held pd_held iref_held out_held vdda vddh 0 ricsel
xvcsel_held out_held vcsel

* RELEASED EARLY
vdata_early data_early 0 1
xsource_early vdda data_early inp_early inn_early supplied_source
xreference_early vdda iref_early reference_source
xearly inp_early inn_early pd_early iref_early out_early vdda vddh 0 ricsel
xvcsel_early out_early vcsel

.save i(v.xvcsel_held.vjunction) i(v.xvcsel_early.vjunction)
.save v(xheld.xdriver.drain_p) v(xheld.xdriver.tail) v(xheld.sp) v(xheld.xdriver.vcp)

.control
set wr_singlescale
set wr_vecnames
* The held release leaves 330 ns before the end, as in the wakeup bench, and the early one a microsecond more.
tran 10p 1.43u 0 1n
let iheld = i(v.xvcsel_held.vjunction)
let iearly = i(v.xvcsel_early.vjunction)
wrdata powerup_wave.txt iheld iearly
* The dummy side's lv switch of the held instance, from the ramp to its release, against the 1.5 V stress budget.
let drain_source = v(xheld.xdriver.drain_p)-v(xheld.xdriver.tail)
let drain_gate = v(xheld.xdriver.drain_p)-v(xheld.sp)
meas tran powerup_switch_drain_source_v max drain_source from=0 to=1.05u
meas tran powerup_switch_drain_gate_v max drain_gate from=0 to=1.05u
meas tran powerup_vcp_at_release_v find v(xheld.xdriver.vcp) at=1.05u
quit
.endc
.end
