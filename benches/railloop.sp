ricsel rail loop stability with its pre-amplifier load
.param vdd=1.2 vddh=3.3
.include ../circuit/ricsel_inbuf.sp
.include ../circuit/ricsel_preamp.sp
.include ../circuit/ricsel_rail.sp

* SUPPLIES AND POWER-DOWN, AWAKE
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vpdl pdl 0 0
vpdh pdh 0 0
vpdhb pdhb 0 {vddh}

* INPUTS AT BALANCE, 50 OHM SOURCES
vip sourcep 0 {vdd}
vin sourcen 0 {vdd}
rsp sourcep inp 50
rsn sourcen inn 50

* BIAS CURRENTS
ibuf vdda ibuf 100u
ipre vdda ipre 100u
irail vdda irail 100u

xbuf inp inn bp bn ibuf pdl pdhb vdda 0 ricsel_inbuf
xpre bp bn sp sn ipre vrail pdl pdhb vdda 0 ricsel_preamp
* The park level is vdda, as the bias block passes it while vdda is present. The bench has no driver, so the
* source hold goes to vddh, where it draws nothing, and the driver's park outputs are left open.
xrail bp bn vrail irail vddh driverpark driverlevel pdl pdh pdhb vdda vdda vddh 0 ricsel_rail
cdp sp 0 150f
cdn sn 0 150f

* LOOP BREAK
* The sense resistor inside the rail separates the replica output from the amplifier input.
* A huge capacitor forces the input to the injection at every frequency of interest while
* the loop still sets the operating point, and the replica output is the return.
* The replica then drives 10 kohm into a held node, which reads the loop gain about 0.6 dB low.
cbreak xrail.sense inject 1
vinject inject 0 dc 0 ac 1

.control
op
let replica_error_mv = 1000*(v(xrail.replica)-(v(sp)+v(sn))/2)
print replica_error_mv
let vrail_v = v(vrail)
print vrail_v
ac dec 50 1e3 1e10
let loop = -v(xrail.replica)/v(xrail.sense)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_gain_hz
meas ac dc_gain_db find loop_db at=1e3
let unity_gain_mhz = unity_gain_hz/1e6
let phase_margin_deg = 180+phase_at_unity
print unity_gain_mhz
print phase_margin_deg
.endc
.end
