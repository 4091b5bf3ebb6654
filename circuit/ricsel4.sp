.include ricsel_core.sp
.include ricsel_tap.sp
.include ricsel_rail.sp
.include ricsel_inbuf.sp
.include ricsel_preamp.sp
.include ricsel_driver.sp
.include ricsel_decap.sp
.include ricsel_vdda_decap.sp

.subckt ricsel4 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 en0 en1 en2 en3 pd iref out0 out1 out2 out3 vdda vddh vss
xcore iref pd ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff absent vpark vdda vddh vss ricsel_core

* CHANNEL 0
xtap0 en0 ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff absent ibuf0 ipre0 irail0 imod0 ibias0 pdl0 pdlb0 pdh0 pdhb0 vdda vddh vss ricsel_tap
xrail0 bp0 bn0 vrail0 irail0 ibias0 driverpark0 driverlevel0 pdl0 pdh0 pdhb0 vpark vdda vddh vss ricsel_rail
xinbuf0 inp0 inn0 bp0 bn0 ibuf0 pdl0 pdhb0 vdda vss ricsel_inbuf
xpreamp0 bp0 bn0 sp0 sn0 ipre0 vrail0 pdl0 pdhb0 vdda vss ricsel_preamp
xdriver0 sp0 sn0 out0 imod0 ibias0 pdl0 pdlb0 driverpark0 pdhb0 driverlevel0 vdda vddh vss ricsel_driver

* CHANNEL 1
xtap1 en1 ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff absent ibuf1 ipre1 irail1 imod1 ibias1 pdl1 pdlb1 pdh1 pdhb1 vdda vddh vss ricsel_tap
xrail1 bp1 bn1 vrail1 irail1 ibias1 driverpark1 driverlevel1 pdl1 pdh1 pdhb1 vpark vdda vddh vss ricsel_rail
xinbuf1 inp1 inn1 bp1 bn1 ibuf1 pdl1 pdhb1 vdda vss ricsel_inbuf
xpreamp1 bp1 bn1 sp1 sn1 ipre1 vrail1 pdl1 pdhb1 vdda vss ricsel_preamp
xdriver1 sp1 sn1 out1 imod1 ibias1 pdl1 pdlb1 driverpark1 pdhb1 driverlevel1 vdda vddh vss ricsel_driver

* CHANNEL 2
xtap2 en2 ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff absent ibuf2 ipre2 irail2 imod2 ibias2 pdl2 pdlb2 pdh2 pdhb2 vdda vddh vss ricsel_tap
xrail2 bp2 bn2 vrail2 irail2 ibias2 driverpark2 driverlevel2 pdl2 pdh2 pdhb2 vpark vdda vddh vss ricsel_rail
xinbuf2 inp2 inn2 bp2 bn2 ibuf2 pdl2 pdhb2 vdda vss ricsel_inbuf
xpreamp2 bp2 bn2 sp2 sn2 ipre2 vrail2 pdl2 pdhb2 vdda vss ricsel_preamp
xdriver2 sp2 sn2 out2 imod2 ibias2 pdl2 pdlb2 driverpark2 pdhb2 driverlevel2 vdda vddh vss ricsel_driver

* CHANNEL 3
xtap3 en3 ngate ncasc pgate pcasc core_pdh core_pdhb delayed kickoff absent ibuf3 ipre3 irail3 imod3 ibias3 pdl3 pdlb3 pdh3 pdhb3 vdda vddh vss ricsel_tap
xrail3 bp3 bn3 vrail3 irail3 ibias3 driverpark3 driverlevel3 pdl3 pdh3 pdhb3 vpark vdda vddh vss ricsel_rail
xinbuf3 inp3 inn3 bp3 bn3 ibuf3 pdl3 pdhb3 vdda vss ricsel_inbuf
xpreamp3 bp3 bn3 sp3 sn3 ipre3 vrail3 pdl3 pdhb3 vdda vss ricsel_preamp
xdriver3 sp3 sn3 out3 imod3 ibias3 pdl3 pdlb3 driverpark3 pdhb3 driverlevel3 vdda vddh vss ricsel_driver

* DECOUPLING
xdecap vddh vss ricsel_decap
xvdda_decap vdda vss ricsel_vdda_decap
.ends ricsel4
