RICSEL driver: ricsel_driver alone, square pattern from a pre-amplifier-like source into the VCSEL model
.param vdd=1.2 vddh=3.3
.include ../circuit/ricsel_driver.sp
.include parts.inc

* SUPPLIES
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}

* REFERENCES
* The bias block sources imod into the driver from vddh and sinks ibias from it, 200 uA each.
iimod vddh imod 200u
iibias ibias 0 200u

* POWER-DOWN
vpdl pdl 0 0
vpdlb pdlb 0 {vdd}
vpdh pdh 0 0
vpdhb pdhb 0 {vddh}

* STEERING SOURCE
* The pre-amplifier's balanced level, 500 mVppd, 70 ohm a side, which is about 1/gm of its loads. The open-circuit
* ramp of 100 ps gives 55 ps from 20 to 80% at the pins, as the pre-amplifier gives with the cross pair loading it.
* Runs of eight bits settle both levels; the single bits and runs of two and three add the pattern's short edges.
.param common={0.75*vdd} half=0.125 bit=320p ramp=100p
vdata data 0 pwl(
+ 0 -1 3.2n -1 {3.2n+ramp} 1
+ 5.76n 1 {5.76n+ramp} -1
+ 8.32n -1 {8.32n+ramp} 1
+ 10.88n 1 {10.88n+ramp} -1
+ 13.44n -1 {13.44n+ramp} 1
+ 13.76n 1 {13.76n+ramp} -1
+ 14.08n -1 {14.08n+ramp} 1
+ 14.72n 1 {14.72n+ramp} -1
+ 15.36n -1 {15.36n+ramp} 1
+ 16.32n 1 {16.32n+ramp} -1
+ 17.28n -1 {17.28n+ramp} 1
+ 19.84n 1 {19.84n+ramp} -1 )
bsp sp_open 0 v={common}+{half}*v(data)
bsn sn_open 0 v={common}-{half}*v(data)
rsp sp_open sp 70
rsn sn_open sn 70

* DRIVER AND LOAD
* The park level is vdda, as the bias block passes it while vdda is present.
xdriver sp sn out imod ibias pdl pdlb pdh pdhb vdda vdda vddh 0 ricsel_driver
xvcsel out vcsel

.save i(v.xvcsel.vjunction) v(sp) v(sn) v(out) v(xdriver.tail) v(xdriver.dummy) v(vddh) i(vvddh) i(vvdda)

.control
* Against a 2 ps step, a 10 ps step moved the edges by 0.3 ps and modulation by 0.002% at tt in a fifth of the time.
tran 0.5p 22.4n 0 10p
let ivcsel = i(v.xvcsel.vjunction)
let difference = v(sp)-v(sn)

* SETTLED LEVELS
meas tran one avg ivcsel from=10.5n to=10.8n
meas tran zero avg ivcsel from=13.06n to=13.36n
let imod_ma = (one-zero)*1e3
let one_ma = one*1e3
let zero_ma = zero*1e3

* OFF SWITCH SHARE
* The dummy carries the tail less the off share for a one and the off share alone for a zero.
let dummy_drop = v(vddh)-v(xdriver.dummy)
meas tran dummy_on avg dummy_drop from=10.5n to=10.8n
meas tran dummy_off avg dummy_drop from=13.06n to=13.36n
let off_switch_pct = dummy_off/(dummy_on+dummy_off)*100

* EDGES AFTER THE RUNS OF EIGHT
let low = zero+0.2*(one-zero)
let high = zero+0.8*(one-zero)
let middle = (one+zero)/2
meas tran rise_start when ivcsel=low rise=1 from=8.0n
meas tran rise_stop when ivcsel=high rise=1 from=8.0n
meas tran fall_start when ivcsel=high fall=1 from=10.56n
meas tran fall_stop when ivcsel=low fall=1 from=10.56n
let rise_ps = (rise_stop-rise_start)*1e12
let fall_ps = (fall_stop-fall_start)*1e12
let gap_ps = rise_ps-fall_ps

* SWITCHING EDGES
meas tran input_low when difference=-0.15 rise=1 from=8.0n
meas tran input_high when difference=0.15 rise=1 from=8.0n
let input_edge_ps = (input_high-input_low)*1e12

* DELAYS AT THE MIDDLE LEVEL
* Each edge's delay is the current's middle crossing less the input's zero crossing. The duty-cycle distortion is
* the mean rising delay less the mean falling delay over the last eight edges, which include the short runs.
let rising_sum = 0
let falling_sum = 0
meas tran in_r1 when difference=0 rise=1 from=13.2n
meas tran out_r1 when ivcsel=middle rise=1 from=13.2n
meas tran in_r2 when difference=0 rise=2 from=13.2n
meas tran out_r2 when ivcsel=middle rise=2 from=13.2n
meas tran in_r3 when difference=0 rise=3 from=13.2n
meas tran out_r3 when ivcsel=middle rise=3 from=13.2n
meas tran in_r4 when difference=0 rise=4 from=13.2n
meas tran out_r4 when ivcsel=middle rise=4 from=13.2n
meas tran in_f1 when difference=0 fall=1 from=13.2n
meas tran out_f1 when ivcsel=middle fall=1 from=13.2n
meas tran in_f2 when difference=0 fall=2 from=13.2n
meas tran out_f2 when ivcsel=middle fall=2 from=13.2n
meas tran in_f3 when difference=0 fall=3 from=13.2n
meas tran out_f3 when ivcsel=middle fall=3 from=13.2n
meas tran in_f4 when difference=0 fall=4 from=13.2n
meas tran out_f4 when ivcsel=middle fall=4 from=13.2n
let rising_delay = ((out_r1-in_r1)+(out_r2-in_r2)+(out_r3-in_r3)+(out_r4-in_r4))/4
let falling_delay = ((out_f1-in_f1)+(out_f2-in_f2)+(out_f3-in_f3)+(out_f4-in_f4))/4
let rise_delay_ps = rising_delay*1e12
let fall_delay_ps = falling_delay*1e12
let dcd_ps = (rising_delay-falling_delay)*1e12

* TAIL NODE
meas tran tail_min min v(xdriver.tail) from=4n to=13.2n
meas tran tail_max max v(xdriver.tail) from=4n to=13.2n
let tail_min_mv = tail_min*1e3
let tail_max_mv = tail_max*1e3

* POWER
meas tran iddh avg i(vvddh) from=3.2n to=13.44n
meas tran idda avg i(vvdda) from=3.2n to=13.44n
let vddh_ma = -iddh*1e3
let vdda_ma = -idda*1e3

print imod_ma one_ma zero_ma off_switch_pct rise_ps fall_ps gap_ps dcd_ps rise_delay_ps fall_delay_ps input_edge_ps
print tail_min_mv tail_max_mv vddh_ma vdda_ma
.endc
.end
