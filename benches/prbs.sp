RICSEL prbs: whole circuit, PRBS7 at 3.125 Gb/s from 50 ohm legs into the VCSEL model
.param vdd=1.2 vddh=3.3 swing=0.2
.include ../circuit/ricsel.sp
.include stimulus/prbs.inc
.include parts.inc

* SUPPLIES
vvdda vdda 0 {vdd}
vvddh vddh 0 {vddh}

xsource data inp inn input_source
xreference vdda iref reference_source
xvcsel out vcsel

* AWAKE FROM THE START
* The operating point is taken with pd low. The nodesets, from the settled macro, lead the solver past the level
* shifter's half-way state; the wake-up itself is the wakeup bench's.
.include states/ricsel.inc
vpd pd 0 0
xdut inp inn pd iref out vdda vddh 0 ricsel

* TAIL PROBE
* The drawn driver's devices are renumbered after extraction, so its tail is read through one bench finger of the
* tail's kind and finger size that copies the tail's gate, drain and source voltages. Its saturation voltage is the
* tail's. The probe follows the tail in circuit/ricsel_driver.sp, and a test holds the two alike.
eprobe_gate probe_gate 0 xdut.imod 0 1
eprobe_drain probe_drain 0 xdut.xdriver.tail 0 1
eprobe_source probe_source 0 xdut.xdriver.tail_s 0 1
xtail_probe probe_drain probe_gate probe_source 0 sg13_lv_nmos w=9.9u l=0.8u ng=1

.save i(v.xvcsel.vjunction) i(vvdda) i(vvddh) v(inp) v(inn) v(xdut.sp) v(xdut.sn) v(xdut.xdriver.tail) v(xdut.xdriver.dummy) v(vddh) v(probe_gate)
.save @n.xdut.xpreamp.xmlp.nsg13_hv_nmos[vds] @n.xdut.xpreamp.xmlp.nsg13_hv_nmos[vdss]
.save @n.xdut.xpreamp.xmln.nsg13_hv_nmos[vds] @n.xdut.xpreamp.xmln.nsg13_hv_nmos[vdss]
.save @n.xtail_probe.nsg13_lv_nmos[vds] @n.xtail_probe.nsg13_lv_nmos[vdss]
.csparam stop_time={stop_time}

* FIGURES
.param window_start={first_bit+4*bit_period} window_stop={first_bit+measured_bits*bit_period}
.meas tran idda avg i(vvdda) from={window_start} to={window_stop}
.meas tran iddh avg i(vvddh) from={window_start} to={window_stop}
.meas tran power_mw param='-(idda*vdd+iddh*vddh)*1e3'
.csparam window_start={window_start}
.csparam window_stop={window_stop}

.control
set wr_singlescale
set wr_vecnames
* The largest step is left to the truncation error. Against a 20 ps step at tt
* the extracted run moved modulation by 0.08%, fall by 0.6 ps and the rest by less, in under half the time.
* One whole PRBS7 period is measured after the 32 settling bits. The first period of a two-period run at commit
* 98b48ad (tt and ss_hot, driver extracted) gave every figure of both periods within 0.1 ps and 0.02%.
tran 1p $&stop_time 0 1n
let ivcsel = i(v.xvcsel.vjunction)
let dummy_drop = v(vddh)-v(xdut.xdriver.dummy)
let input = v(inp)-v(inn)
wrdata prbs_wave.txt ivcsel dummy_drop input
let common = (v(xdut.sp)+v(xdut.sn))/2
let difference = v(xdut.sp)-v(xdut.sn)
* The window holds about 64 crossings of one PRBS7 period; the balanced level is read near its start and its end.
meas tran balanced_early find common when difference=0 td=window_start cross=10
meas tran balanced_late find common when difference=0 td=window_start cross=60
meas tran tail_node_min min v(xdut.xdriver.tail) from=window_start to=window_stop
meas tran swing_low min difference from=window_start to=window_stop
meas tran swing_high max difference from=window_start to=window_stop
let sp_sn_balanced_mv = (balanced_early+balanced_late)/2*1e3
let sp_sn_swing_mv = (swing_high-swing_low)*1e3
let tail_node_min_mv = tail_node_min*1e3
let load_p = @n.xdut.xpreamp.xmlp.nsg13_hv_nmos[vds]-@n.xdut.xpreamp.xmlp.nsg13_hv_nmos[vdss]
let load_n = @n.xdut.xpreamp.xmln.nsg13_hv_nmos[vds]-@n.xdut.xpreamp.xmln.nsg13_hv_nmos[vdss]
let tail = @n.xtail_probe.nsg13_lv_nmos[vds]-@n.xtail_probe.nsg13_lv_nmos[vdss]
meas tran load_p_least min load_p from=window_start to=window_stop
meas tran load_n_least min load_n from=window_start to=window_stop
meas tran tail_least min tail from=window_start to=window_stop
let load_headroom_mv = min(load_p_least,load_n_least)*1e3
print sp_sn_balanced_mv sp_sn_swing_mv tail_node_min_mv load_headroom_mv
* A probe whose gate reads a net that is not there sits at 0 V and would report headroom it does not have.
meas tran probe_gate_least min v(probe_gate) from=window_start to=window_stop
if probe_gate_least > 0.3
  let tail_headroom_mv = tail_least*1e3
  print tail_headroom_mv
else
  echo tail headroom not measured: the probe's gate does not reach the tail's
end
quit
.endc
.end
