RICSEL tap: the core and one tap released, each output into a load at its diode's level, en high, low and high again
.param vdd=1.2 vddh=3.3
.include ../circuit/ricsel_core.sp
.include ../circuit/ricsel_tap.sp
.include parts.inc

* SUPPLIES
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}
xreference vdda iref reference_source

* CONTROLS
* pd is released at 2 ns, en falls at 300 ns and rises at 500 ns, each with a 100 ps edge to the corner's vdda.
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
ven en 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 500n 0 500.1n {vdd})

xcore iref pd ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff vpark vdda vddh 0 ricsel_core
xtap en ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff ibuf ipre irail imod ibias pdl pdlb pdh pdhb vdda vddh 0 ricsel_tap

* LOADS
* Each output goes into a copy of the diode that takes it in the channel, footers left out.
vprobe_buf ibuf buf_load 0
xbuf_load buf_load buf_load 0 0 sg13_lv_nmos w=5u l=0.5u ng=2
vprobe_pre ipre pre_load 0
xpre_load pre_load pre_load 0 0 sg13_lv_nmos w=5u l=0.5u ng=2
vprobe_rail irail rail_load 0
xrail_load rail_load rail_load 0 0 sg13_lv_nmos w=5u l=0.5u ng=2
vprobe_mod imod mod_load 0
xmod_load mod_load mod_load 0 0 sg13_lv_nmos w=50u l=0.8u ng=5
vprobe_bias bias_load ibias 0
xbias_load bias_load bias_load vddh vddh sg13_hv_pmos w=26u l=0.6u ng=4

.save i(vprobe_buf) i(vprobe_pre) i(vprobe_rail) i(vprobe_mod) i(vprobe_bias) v(ngate) v(ncasc) v(pgate) v(pcasc)
.tran 0.1n 700n 0 0.5n

* OUTPUTS ENABLED
.meas tran ibuf_ua avg par('i(vprobe_buf)*1e6') from=250n to=300n
.meas tran ipre_ua avg par('i(vprobe_pre)*1e6') from=250n to=300n
.meas tran irail_ua avg par('i(vprobe_rail)*1e6') from=250n to=300n
.meas tran imod_ua avg par('i(vprobe_mod)*1e6') from=250n to=300n
.meas tran ibias_ua avg par('i(vprobe_bias)*1e6') from=250n to=300n
* Each front end output is 100 uA, so its error in uA reads as percent.
.meas tran front_error_pct param='max(max(abs(ibuf_ua-100),abs(ipre_ua-100)),abs(irail_ua-100))'

* OUTPUTS DISABLED
.meas tran off_buf max par('abs(i(vprobe_buf))') from=450n to=500n
.meas tran off_pre max par('abs(i(vprobe_pre))') from=450n to=500n
.meas tran off_rail max par('abs(i(vprobe_rail))') from=450n to=500n
.meas tran off_mod max par('abs(i(vprobe_mod))') from=450n to=500n
.meas tran off_bias max par('abs(i(vprobe_bias))') from=450n to=500n
.meas tran disabled_ua param='max(max(max(off_buf,off_pre),max(off_rail,off_mod)),off_bias)*1e6'

* SHARED LINES
* Each master line's settled level with en high and with en low, and its furthest excursion from the first while en
* falls and rises.
.meas tran pgate_on avg v(pgate) from=250n to=300n
.meas tran pcasc_on avg v(pcasc) from=250n to=300n
.meas tran ngate_on avg v(ngate) from=250n to=300n
.meas tran ncasc_on avg v(ncasc) from=250n to=300n
.meas tran pgate_off avg v(pgate) from=450n to=500n
.meas tran pcasc_off avg v(pcasc) from=450n to=500n
.meas tran ngate_off avg v(ngate) from=450n to=500n
.meas tran ncasc_off avg v(ncasc) from=450n to=500n
.meas tran pgate_top max v(pgate) from=300n to=700n
.meas tran pgate_bottom min v(pgate) from=300n to=700n
.meas tran pcasc_top max v(pcasc) from=300n to=700n
.meas tran pcasc_bottom min v(pcasc) from=300n to=700n
.meas tran ngate_top max v(ngate) from=300n to=700n
.meas tran ngate_bottom min v(ngate) from=300n to=700n
.meas tran ncasc_top max v(ncasc) from=300n to=700n
.meas tran ncasc_bottom min v(ncasc) from=300n to=700n
.meas tran shared_step_mv param='max(max(abs(pgate_off-pgate_on),abs(pcasc_off-pcasc_on)),max(abs(ngate_off-ngate_on),abs(ncasc_off-ncasc_on)))*1e3'
.meas tran pgate_kick param='max(pgate_top-pgate_on,pgate_on-pgate_bottom)'
.meas tran pcasc_kick param='max(pcasc_top-pcasc_on,pcasc_on-pcasc_bottom)'
.meas tran ngate_kick param='max(ngate_top-ngate_on,ngate_on-ngate_bottom)'
.meas tran ncasc_kick param='max(ncasc_top-ncasc_on,ncasc_on-ncasc_bottom)'
.meas tran shared_kick_mv param='max(max(pgate_kick,pcasc_kick),max(ngate_kick,ncasc_kick))*1e3'
.end
