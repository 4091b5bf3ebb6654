.include ricsel_core.sp
.include ricsel_tap.sp
.include ricsel_rail.sp
.include ricsel_inbuf.sp
.include ricsel_preamp.sp
.include ricsel_driver.sp

.subckt ricsel inp inn pd iref out vdda vddh vss
xcore iref pd ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff vpark vdda vddh vss ricsel_core
xtap vdda ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff ibuf ipre irail imod ibias pdl pdlb pdh pdhb vdda vddh vss ricsel_tap
xrail bp bn vrail irail pdl pdh pdhb vpark vdda vddh vss ricsel_rail
xinbuf inp inn bp bn ibuf pdl pdhb vdda vss ricsel_inbuf
xpreamp bp bn sp sn ipre vrail pdl pdhb vdda vss ricsel_preamp
xdriver sp sn out imod ibias pdl pdlb pdh pdhb vpark vdda vddh vss ricsel_driver
.ends ricsel
