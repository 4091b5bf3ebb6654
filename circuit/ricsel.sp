.include ricsel_bias.sp
.include ricsel_rail.sp
.include ricsel_inbuf.sp
.include ricsel_preamp.sp
.include ricsel_driver.sp

.subckt ricsel inp inn pd iref out vdda vddh vss
xbias iref pd ibuf ipre irail imod ibias pdl pdlb pdh pdhb vpark vdda vddh vss ricsel_bias
xrail bp bn vrail irail ibias driverpark driverlevel pdl pdh pdhb vpark vdda vddh vss ricsel_rail
xinbuf inp inn bp bn ibuf pdl pdhb vdda vss ricsel_inbuf
xpreamp bp bn sp sn ipre vrail pdl pdhb vdda vss ricsel_preamp
xdriver sp sn out imod ibias pdl pdlb driverpark pdhb driverlevel vdda vddh vss ricsel_driver
.ends ricsel
