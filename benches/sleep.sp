RICSEL sleep: power-down held, supply currents drawn late in a transient, whole and split by block
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel.sp
.include parts.inc

* SUPPLIES
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}
vpd pd 0 {vdd}
* Both legs sit at the common mode, so no termination current has to be cancelled out of vdda at the 1e-4 tolerance.
vdata data 0 0

* WHOLE MACRO
xsource data inp inn input_source
xreference vdda iref reference_source
xdut inp inn pd iref out vdda vddh 0 ricsel
xvcsel out vcsel

* SPLIT BY BLOCK
* A second copy wired as the top, with each block's supplies through a sense source of its own.
xsplit_source data split_inp split_inn input_source
xsplit_reference vdda split_iref reference_source
xsplit_vcsel split_out vcsel
vcore_a vdda core_a 0
vcore_h vddh core_h 0
vtap_a vdda tap_a 0
vtap_h vddh tap_h 0
vrail_a vdda rail_a 0
vrail_h vddh rail_h 0
vinbuf_a vdda inbuf_a 0
vpreamp_a vdda preamp_a 0
vdriver_a vdda driver_a 0
vdriver_h vddh driver_h 0
xcore split_iref pd ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff vpark core_a core_h 0 ricsel_core
xtap tap_a ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff ibuf ipre irail imod ibias pdl pdlb pdh pdhb tap_a tap_h 0 ricsel_tap
xrail bp bn vrail irail pdl pdh pdhb vpark rail_a rail_h 0 ricsel_rail
xinbuf split_inp split_inn bp bn ibuf pdl pdhb inbuf_a 0 ricsel_inbuf
xpreamp bp bn sp sn ipre vrail pdl pdhb preamp_a 0 ricsel_preamp
xdriver sp sn split_out imod ibias pdl pdlb pdh pdhb vpark driver_a driver_h 0 ricsel_driver

.tran 1n 1u 0 10n

* FIGURES
* Each rail counts as current drawn. The current that the input legs push in returns through vdda, so it is added
* back. vvdda also feeds the split copy, whose own currents are taken out.
.param late=0.8u
.meas tran ida avg i(vvdda) from={late} to=1u
.meas tran idh avg i(vvddh) from={late} to=1u
.meas tran iinp avg i(v.xsource.vinp) from={late} to=1u
.meas tran iinn avg i(v.xsource.vinn) from={late} to=1u
.meas tran split_inp avg i(v.xsplit_source.vinp) from={late} to=1u
.meas tran split_inn avg i(v.xsplit_source.vinn) from={late} to=1u
.meas tran split_reference avg i(v.xsplit_reference.vsense) from={late} to=1u
.meas tran core_a avg i(vcore_a) from={late} to=1u
.meas tran core_h avg i(vcore_h) from={late} to=1u
.meas tran tap_a avg i(vtap_a) from={late} to=1u
.meas tran tap_h avg i(vtap_h) from={late} to=1u
.meas tran rail_a avg i(vrail_a) from={late} to=1u
.meas tran rail_h avg i(vrail_h) from={late} to=1u
.meas tran inbuf_a avg i(vinbuf_a) from={late} to=1u
.meas tran preamp_a avg i(vpreamp_a) from={late} to=1u
.meas tran driver_a avg i(vdriver_a) from={late} to=1u
.meas tran driver_h avg i(vdriver_h) from={late} to=1u
.meas tran split_a param='core_a+tap_a+rail_a+inbuf_a+preamp_a+driver_a+split_reference'
.meas tran split_h param='core_h+tap_h+rail_h+driver_h'
.meas tran isleep_vdda_ua param='(-ida-split_a+iinp+iinn)*1e6'
.meas tran isleep_vddh_ua param='(-idh-split_h)*1e6'
.meas tran isleep_ua param='max(isleep_vdda_ua,0)+max(isleep_vddh_ua,0)'
.meas tran core_vdda_ua param='(core_a+split_reference)*1e6'
.meas tran core_vddh_ua param='core_h*1e6'
.meas tran tap_vdda_ua param='tap_a*1e6'
.meas tran tap_vddh_ua param='tap_h*1e6'
.meas tran rail_vdda_ua param='rail_a*1e6'
.meas tran rail_vddh_ua param='rail_h*1e6'
.meas tran inbuf_vdda_ua param='(inbuf_a+split_inp+split_inn)*1e6'
.meas tran preamp_vdda_ua param='preamp_a*1e6'
.meas tran driver_vdda_ua param='driver_a*1e6'
.meas tran driver_vddh_ua param='driver_h*1e6'
.end
