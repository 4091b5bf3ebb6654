ricsel_preamp peaking: load impedance and bandwidth, balanced and at the settled top of the swing
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel_inbuf.sp
.include ../circuit/ricsel_preamp.sp
.include ../circuit/ricsel_rail.sp
.include ../circuit/ricsel_driver.sp
.include parts.inc

* SUPPLIES AND POWER-DOWN, AWAKE
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vpdl pdl 0 0
vpdlb pdlb 0 {vdd}
vpdh pdh 0 0
vpdhb pdhb 0 {vddh}

* BIAS CURRENTS
ibuf vdda ibuf 100u
ipre vdda ipre 100u
irail vdda irail 100u
iimod vdda imod 200u
iibias ibias 0 200u

* INPUT
* data 0 is the balanced point, 1 and 2 put 200 and 400 mV each way open circuit on the legs, inp high.
* The AC drive rides on data, so it reaches the pins through the 50 ohm legs.
vdata data 0 dc 0 ac 1
xsource data inp inn input_source

* CHAIN
xbuf inp inn bp bn ibuf pdl pdhb vdda 0 ricsel_inbuf
xpre bp bn sp sn ipre vrail pdl pdhb vdda 0 ricsel_preamp
* The park level is vdda, as the bias block passes it while vdda is present.
xrail bp bn vrail irail ibias driverpark driverlevel pdl pdh pdhb vdda vdda vddh 0 ricsel_rail
xdriver sp sn out imod ibias pdl pdlb driverpark pdhb driverlevel vdda vddh 0 ricsel_driver
xvcsel out vcsel

* LOAD UNDER TEST
* The load impedance is that of one active-inductor load alone: the hv device with its gate resistor to vrail and
* its drain on vdda, seen at its source. A copy of xmlp and xrgp is forced at its source to the level of sp, and
* the current of the forcing source is read. The copy must carry the current of xmlp, or it is stale.
xloadcopy vdda loadgate loadsource 0 sg13_hv_nmos w=80u l=0.45u ng=10   $ as xmlp
xgatecopy vrail loadgate 0 rppd w=2u l=2u b=0                          $ as xrgp
vforce loadsource 0 dc 0.9 ac 0

.control
* Figures are made before the first analysis, so they live in the constant plot that every later plot sees.
let levels = vector(3)
let rise = vector(3)
let current_error = vector(3)
let load_ohm = vector(3)
let sp_mv = vector(3)
let gain_db = 0
let bandwidth_ghz = 0
let index = 0
repeat 3
  alter vdata dc = levels[index]
  alter vdata ac = 0
  alter vforce ac = 0
  op
  let sp_level = v(sp)
  let sp_mv[index] = sp_level*1e3
  alter vforce dc = sp_level
  op
  let current_error[index] = abs(i(vforce)/@n.xpre.xmlp.nsg13_hv_nmos[ids] - 1)
  alter vforce ac = 1
  ac dec 100 1e7 2e10
  let load = mag(1/i(vforce))
  meas ac load_low find load at=1e7
  * The peak is sought from 20 MHz up, so an impedance that only falls reads below 0 dB.
  meas ac load_peak max load from=2e7 to=2e10
  let load_ohm[index] = load_low
  let rise[index] = 20*log10(load_peak/load_low)
  if index = 0
    alter vforce ac = 0
    alter vdata ac = 1
    ac dec 100 1e7 2e10
    let gain = mag((v(sp)-v(sn))/(v(bp)-v(bn)))
    meas ac gain_low find gain at=1e7
    let corner_gain = gain_low/sqrt(2)
    meas ac bandwidth_hz when gain=corner_gain fall=1
    let gain_db[0] = 20*log10(gain_low)
    let bandwidth_ghz[0] = bandwidth_hz/1e9
  end
  let index = index + 1
  let levels[index] = index
end

let copy_error_pct = 100*vecmax(current_error)
let rise_balanced_db = rise[0]
let rise_top_narrow_db = rise[1]
let rise_top_wide_db = rise[2]
let rise_top_db = vecmin(rise[1,2])
let load_balanced_ohm = load_ohm[0]
let load_top_narrow_ohm = load_ohm[1]
let load_top_wide_ohm = load_ohm[2]
let sp_balanced_mv = sp_mv[0]
let sp_top_narrow_mv = sp_mv[1]
let sp_top_wide_mv = sp_mv[2]
print copy_error_pct
if copy_error_pct < 1
  print rise_balanced_db rise_top_narrow_db rise_top_wide_db rise_top_db
else
  echo the load copy does not carry the current of xmlp, so no impedance is printed
end
print load_balanced_ohm load_top_narrow_ohm load_top_wide_ohm
print sp_balanced_mv sp_top_narrow_mv sp_top_wide_mv
print gain_db bandwidth_ghz
.endc
.end
