ricsel_driver anode capacitance at 1 GHz
.param vdd=1.2 vddh=3.3
.include ../circuit/ricsel_driver.sp

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
iimod vdda imod 200u
iibias ibias 0 200u
vpdl pdl 0 0
vpdlb pdlb 0 {vdd}
vpdh pdh 0 0
vpdhb pdhb 0 {vddh}

* STEERING PAIR BALANCED
vsp sp 0 0.85
vsn sn 0 0.85

* ANODE
* The park level is vdda, as the bias block passes it while vdda is present.
xdriver sp sn out imod ibias pdl pdlb pdh pdhb vdda vdda vddh 0 ricsel_driver
cvcsel out 0 850f
vout out 0 dc 2.35 ac 1

.control
ac lin 1 1e9 1e9
let anode = imag(-i(vout))/(2*pi*1e9)
let anode_pf = anode*1e12
let anode_drains_pf = anode_pf - 0.85
print anode_pf
print anode_drains_pf
.endc

.end
