RICSEL sequence: vddh with vdda absent from the start (xabsent), and vdda lost while awake (xlost)
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel.sp
.include parts.inc

.param loss=200n fall=10n late=4.5u stop=5u

* VDDA ABSENT FROM THE START
* vddh ramps up in 1 us while vdda stays at 0 V, and pd, the data legs and iref sit at 0 V with it.
vvdda_absent vdda_absent 0 0
vvddh_absent vddh_absent 0 pwl(0 0 1u {vddh})
vdata_absent data_absent 0 1
xsource_absent vdda_absent data_absent inp_absent inn_absent supplied_source
xreference_absent vdda_absent iref_absent reference_source
bpd_absent pd_absent 0 v=v(vdda_absent)
xabsent inp_absent inn_absent pd_absent iref_absent out_absent vdda_absent vddh_absent 0 ricsel
xvcsel_absent out_absent vcsel

* VDDA LOST WHILE AWAKE
* Released at 20 ns with data high, so the VCSEL carries the one level, then vdda falls to 0 V in 10 ns at 200 ns.
vvdda_lost vdda_lost 0 pwl(0 {vdd} {loss} {vdd} {loss+fall} 0)
vvddh_lost vddh_lost 0 {vddh}
vdata_lost data_lost 0 1
xsource_lost vdda_lost data_lost inp_lost inn_lost supplied_source
xreference_lost vdda_lost iref_lost reference_source
vpd_control pd_control 0 pwl(0 1 20n 1 20.1n 0)
bpd_lost pd_lost 0 v=v(vdda_lost)*v(pd_control)
xlost inp_lost inn_lost pd_lost iref_lost out_lost vdda_lost vddh_lost 0 ricsel
xvcsel_lost out_lost vcsel

* Nothing switches but the release and the loss, so the largest step is 10 ns. At tt it gave the figures of a 1 ns
* step within 0.1% in 40% of the time. Gear integration stopped on a step too small after the vddh ramp at ff_hot,
* and with a 2 ns step at tt as vdda fell, once the taps took the absent signal, so this bench integrates by the
* trapezoidal rule, which ran both and gave the figures of a run with reltol 1e-3 within 3% at ff_hot.
* The tolerance stays at reltol 1e-4, since every looser one tried stopped on a step too small at two corners
* (commit 98b48ad): reltol 3e-4 at tt and ff_hot, 1e-3 at tt and ss_cold, chgtol 1e-13 at tt and ff_hot. Where
* they ran, reltol 3e-4 and chgtol 1e-13 moved every figure by at most 0.3% for 14 to 34% less CPU time, and
* reltol 1e-3 moved the vddh current after the loss by 4.1% and the lost instance's switch drain by 5.9% at ff_hot.
.option method=trap
.tran 1n {stop} 0 10n

* FIGURES
* Currents drawn are positive. The cascode figures are the dummy cascode's drain to gate voltage and the lower of
* the two park levels, both over the late window, where each instance has fallen into power-down. The unparked
* figure spans the time from the loss until the detector trips, while vcn follows its dying bias down. The dummy
* side's lv switch drain sits under vcn and must stay well below 1.5 V. The shield figure is the drain to gate
* voltage of the two cascodes whose gates are on vpark, the driver's feed-forward shield and the rail's bias cascode.
.meas tran absent_h avg i(vvddh_absent) from={late} to={stop}
.meas tran absent_a avg i(vvdda_absent) from={late} to={stop}
.meas tran absent_vcsel avg i(v.xvcsel_absent.vjunction) from={late} to={stop}
.meas tran lost_h avg i(vvddh_lost) from={late} to={stop}
.meas tran lost_vcsel avg i(v.xvcsel_lost.vjunction) from={late} to={stop}
.meas tran lost_awake avg i(v.xvcsel_lost.vjunction) from={loss-20n} to={loss}
.meas tran absent_stress max par('v(xabsent.xdriver.dummy)-v(xabsent.xdriver.vcn)') from={late} to={stop}
.meas tran lost_stress max par('v(xlost.xdriver.dummy)-v(xlost.xdriver.vcn)') from={late} to={stop}
.meas tran lost_unparked max par('v(xlost.xdriver.dummy)-v(xlost.xdriver.vcn)') from={loss} to={stop}
.meas tran absent_vcn min v(xabsent.xdriver.vcn) from={late} to={stop}
.meas tran absent_vcp min v(xabsent.xdriver.vcp) from={late} to={stop}
.meas tran lost_vcn min v(xlost.xdriver.vcn) from={late} to={stop}
.meas tran lost_vcp min v(xlost.xdriver.vcp) from={late} to={stop}
.meas tran absent_vpark avg v(xabsent.vpark) from={late} to={stop}
.meas tran absent_drain max v(xabsent.xdriver.drain_p) from={late} to={stop}
.meas tran lost_drain max v(xlost.xdriver.drain_p) from={late} to={stop}
.meas tran absent_shield max par('max(v(xabsent.xdriver.ff_bias),v(xabsent.xrail.pbias))-v(xabsent.vpark)') from={late} to={stop}
.meas tran lost_shield max par('max(v(xlost.xdriver.ff_bias),v(xlost.xrail.pbias))-v(xlost.vpark)') from={late} to={stop}
.meas tran absent_vddh_ua param='-absent_h*1e6'
.meas tran absent_vdda_ua param='-absent_a*1e6'
.meas tran absent_vcsel_ua param='absent_vcsel*1e6'
.meas tran lost_vddh_ua param='-lost_h*1e6'
.meas tran lost_vcsel_ua param='lost_vcsel*1e6'
.meas tran awake_vcsel_ma param='lost_awake*1e3'
.meas tran cascode_stress_v param='max(absent_stress,lost_stress)'
.meas tran cascode_stress_unparked_v param='lost_unparked'
.meas tran park_least_v param='min(min(absent_vcn,absent_vcp),min(lost_vcn,lost_vcp))'
.meas tran park_level_v param='absent_vpark'
.meas tran switch_drain_v param='max(absent_drain,lost_drain)'
.meas tran shield_stress_v param='max(absent_shield,lost_shield)'
.end
