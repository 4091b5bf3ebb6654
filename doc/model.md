# Verilog-A model

model/ricsel.va is a continuous-time model of the whole macro, with the ports of the subcircuit ricsel. `make build`
compiles it with OpenVAF into build/model/ricsel.osdi, which signoff loads into every ngspice run. It serves the
records that are too long for the transistors, a whole PRBS15 eye and the wake-up, and it is held to the
transistors on modulation amplitude at every corner.

The model has no event, delay or transition operator, since OpenVAF compiles them and gets them wrong. Every pole
and every settling stage is an internal node with a conductance and a ddt() capacitance, so a time constant is
their ratio.

## Equations

The differential voltages are those of the circuit's nets: vb stands for bp less bn, and vs for sp less sn.

| part | equation |
|---|---|
| power-down | a = (1 - tanh((v(pd) - v(vdda)/2) / 20 mV)) / 2, 1 awake and 0 asleep |
| terminations | i(inp) = (v(inp) - v(vdda)) / Rt, and the same for inn |
| input stage | tau_b dvb/dt + vb = a B tanh((v(inp) - v(inn)) / Kb) |
| pre-amplifier | tau_p dvs/dt + vs = a P tanh(vb / Kp) |
| steering pair | anode share sa = (1 - tanh((vs - Voff) / Vst)) / 2, dummy share sd = 1 - sa |
| rail gate | g = (1 + tanh((nr - r0) / 0.02)) / (1 + tanh((1 - r0) / 0.02)), so g is 1 once nr has settled |
| tail | Itail nt g sa out of the anode, Itail nt g sd from vddh through the dummy |
| feed-forward | tau_f dy/dt + y = sd, and If ns (sd - y) into the anode |
| PMOS source | Isrc ns into the anode |
| anode | the driver's own capacitance Ca, with the VCSEL's 850 fF and forward drop left in the bench |
| reference pin | nb v(iref) / Rref |
| wake-up | each stage x is two equal sections of time constant tau_x; nb follows a, and ns, nt and nr follow nb |

The tail and the source fold their current back smoothly as their own voltage (the anode, or vddh less the anode)
falls below 0.1 V, so that no node is pushed through a rail while the macro wakes or sleeps. Parking is made 100
times faster than waking, since the park switches pull every gate at once. That factor is not fitted.

With data low at release, the gate g holds the tail off until vrail is up, because the pre-amplifier holds sp and
sn low and neither switch conducts. The anode then carries the source current alone, the one level, as the
transistors do. In the rail's release transient the pre-amplifier's output common mode stays near its parked level
and then rises within about a nanosecond, late in vrail's way, so the gate is a threshold r0 on the rail stage's
progress and not a scale. Its width, 2% of the way, is not fitted.

## Parameters

The bench `model` (`python3 -m ricsel.model_bench`) fits every parameter at the corner that it runs at, from block
simulations through the corner's header and the netlist that signoff hands it, the driver extracted. Nothing is
carried from one run to the next. The settled currents of the core and the channel's tap feed the other block
simulations, so a slip in either reaches the model.

| parameter | symbol | block simulation | how it is read |
|---|---|---|---|
| bias currents (not model parameters) | | ricsel_core and ricsel_tap alone, started asleep and released, each output into a resistor at its diode's level | mean of the last 10 ns |
| bias_tau | tau of nb | the same run, imod's output current | 95% time over 4.74 |
| reference_resistance | Rref | the same run, the reference pin | v(iref) over the reference current |
| termination | Rt | input stage, rail, pre-amplifier and driver awake, fed the bias currents, data swept at DC from a 50 ohm source | pin voltage over pin current, least squares |
| buffer_swing, buffer_knee | B, Kb | the same sweep, bp less bn against the pins | tanh fit |
| preamp_swing, preamp_knee | P, Kp | the same sweep, sp less sn against bp less bn, loaded by the driver's cross pair and steering pair | tanh fit |
| tail_current, source_current, steer_voltage, steer_offset | Itail, Isrc, Vst, Voff | the same sweep, the VCSEL current against sp less sn | tanh fit, Isrc = centre + half, Itail = twice the half |
| buffer_tau, preamp_tau | tau_b, tau_p | the same front end, AC at balance | -3 dB frequency of each stage's gain |
| anode_capacitance | Ca | the driver awake at balance, AC current into the anode at 1 GHz | Im Y / omega less the VCSEL's 850 fF |
| forward_current, forward_tau | If, tau_f | the driver awake, steered from the pre-amplifier's one level to its zero level and back in 4 ns runs | exponential fit to the decay after each edge |
| source_tau, tail_tau | tau of ns, nt | the driver released with data high, its references stepped on | 95% time of the VCSEL current and of the dummy's drop, over 4.74 |
| rail_tau | tau of nr | rail, input stage and pre-amplifier released with data low, references stepped on | 95% time of vrail over 4.74 |
| rail_threshold | r0 | the same run, the common mode of sp and sn | vrail's share of its way when the common mode is half way up |

The wake-up stages rise late and then fast, so each is two equal sections fitted at its 95% time (4.74 time
constants for two sections), where the wake-up is judged. The 63% point of one section left the model settling for
far longer than the blocks do (the note "Model: levels still settling when the pattern starts").

## Comparison with the transistors

The bench then runs benches/match.sp twice as it stands, at its own transient settings, read from the file at run
time: once with the whole circuit (the driver extracted) and once with the macro replaced by the fitted model, from
the same 50 ohm source and into the same VCSEL. Both waveforms go through the measure of the match bench
(ricsel.measure.pattern). It prints the model's imod_ma and imean_ma, the transistors' as transistors_imod_ma and
transistors_imean_ma, and imod_error_pct, the magnitude of the difference over the transistors' figure. It also
prints every fitted parameter in readable units.

The bench takes about 2 CPU minutes a corner (7.4 to 8.8 CPU minutes for the four corners of the runs made here), of which the whole circuit takes about 75 s at tt.

Agreement from `signoff sim signoff/ricsel.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 4` at commit 1a39d16
(model against the whole circuit with the driver extracted):

| corner | model imod | transistors imod | error | model imean | transistors imean |
|---|---|---|---|---|---|
| tt | 3.289 mA | 3.297 mA | 0.26% | 2.967 mA | 2.960 mA |
| ss_cold | 3.134 mA | 3.149 mA | 0.48% | 2.945 mA | 2.938 mA |
| ss_hot | 3.149 mA | 3.155 mA | 0.18% | 2.873 mA | 2.875 mA |
| ff_hot | 3.255 mA | 3.282 mA | 0.84% | 2.975 mA | 2.965 mA |

The fitted parameters of the same run:

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tail, mA | 3.329 | 3.094 | 3.18 | 3.62 |
| source, mA | 4.621 | 4.485 | 4.455 | 4.766 |
| steering voltage, mV | 165.8 | 145 | 170.3 | 197.7 |
| pre-amplifier swing, mV | 522.6 | 561.5 | 524.7 | 451.5 |
| input stage swing, mV | 263.1 | 265.5 | 277.1 | 255.9 |
| input stage pole, ps | 39.2 | 45.31 | 38.74 | 33.89 |
| pre-amplifier pole, ps | 35.53 | 34.5 | 44.61 | 38.19 |
| anode, fF | 246.7 | 294.6 | 330.2 | 230 |
| feed-forward, mA | 0.3518 | 0.3538 | 0.3276 | 0.3073 |
| feed-forward decay, ps | 635.5 | 660.2 | 662 | 560.1 |
| bias section, ns | 5.514 | 6.82 | 8.63 | 5.428 |
| source section, ns | 7.781 | 9.009 | 8.966 | 8.149 |
| tail section, ns | 6.517 | 5.784 | 6.731 | 8.247 |
| rail section, ns | 4.875 | 5.592 | 5.794 | 4.341 |
| rail threshold, % | 94.88 | 93.64 | 89.91 | 92.07 |

The locked row model_agreement holds the error to 5%, and the row model_modulation holds the model's modulation to
the specification's 2.97 to 3.63 mA. The planted fault tests/faults/bias_modulation_reference_fingers.patch first drew the
modulation reference with the master's eight fingers, halving imod_ref. Applied to a copy of the project at commit
1a39d16, when that mirror sat in the bias block, it moved the model's modulation to 1.750 mA at tt and 1.794 mA at
ff_hot (`signoff sim signoff/ricsel.toml model --corner tt,ff_hot -j 2` in the patched copy), so model_modulation
fails there, while the model still followed the transistors within 0.98%. Before the park level was added to the
bias block, the same check at all four corners gave 1.636 to 1.795 mA. The mirror now sits in ricsel_tap, and the
patch with it. Applied to a copy at commit 9c5c7f0, it gave 1.750 mA at tt against 1.761 mA from the transistors
(`signoff sim signoff/ricsel.toml model --corner tt` in the patched copy, driver extracted); ff_hot was not rerun.
The unpatched bench at the same commit gave 3.289 mA. In the clean-clone CI run at commit 4bf60b6 that fault gave
1.674 to 1.794 mA at three corners, but at ss_cold the model bench's front-end deck stopped on a step too small in
its operating point, so the row errored instead of missing and signoff did not count the fault as caught. The patch
now draws the reference with twelve fingers (imod_ref 150 uA); in a patched copy at commit e3d8e5d
(`signoff sim signoff/ricsel.toml model --corner ss_cold`) the bench ran and gave 2.389 mA, so model_modulation
misses, with the model within 0.70% of the transistors; at tt, ss_hot and ff_hot the same copy gave 2.418 to
2.543 mA, within 0.23 to 0.78% of the transistors (`--corner tt,ss_hot,ff_hot`).
CI runs the fault at every corner.

## What the model leaves out

- The sp and sn common mode, so the tail does not move with its drain as the transistors' tail does. The tail is
  fitted at the levels that the pre-amplifier gives at the corner.
- The rise and fall asymmetry and the duty-cycle distortion of the transistors (the note "Driver: rising edge
  trails and the rising crossings lead"). The model's edges are those of its two poles and the anode.
- Supply dependence beyond the corner's values: vddh ripple does not reach the levels.
- Noise and mismatch.

## Pictures

`make eye` fits the model at tt with the same bench, then runs the model alone on a whole PRBS15 (32767 bits at
320 ps, from python3 -m ricsel.prbs) and on benches/wakeup.sp, and writes doc/eye.png and doc/wakeup.png with the
command named in each. Both come from the model and not from the transistors. The pictures below come from
`make eye` at commit 1a39d16, whose fit at tt gave exactly the parameters of the table above.

On the wake-up bench at tt the model (printed by `make eye` at commit 1a39d16) gives these figures, against the
transistors with the driver extracted from the run of `make test` at commit d0973ac:

| figure | model | transistors |
|---|---|---|
| wake_ns, data high | 51.9 ns | 55.0 ns |
| wake_low_ns, data low | 58.7 ns | 64.8 ns |
| charge above the zero level with data low | 32 pC | 60 pC |

With data low the model follows the data-high current until about 35 ns after release and then falls to the zero
level. It carries about half the transistors' stray charge, and the cause of that difference was not traced. The
wake-up was compared at tt only.

Since then the rail holds the PMOS source until sp and sn are up (the note "Stray light at a wake-up with data
low"), and the model's source stage waits for the rail's threshold too. The driver's own wake-up is now fitted
with its source reference already flowing into the parked gate, as it is when the rail releases the source. We ran
the model bench at tt with the circuit of commit 8afca23 and the model of commit b3237d6 (`signoff sim
signoff/ricsel.toml model --corner tt`, 0.31% against the transistors), then the model alone on benches/wakeup.sp
with the wake-up part of ricsel.eye from a scratch script, since the plotting package is not installed on this
machine. The transistors come from `signoff sim signoff/ricsel.toml wakeup --corner tt` at commit 8afca23, with
the driver extracted.

| figure | model | transistors |
|---|---|---|
| wake_ns, data high | 82.1 ns | 79.7 ns |
| wake_low_ns, data low | 93.3 ns | 85.0 ns |
| charge above the zero level with data low | under 0.001 pC | 0.05 pC |

With data low the model's zero level waits for its source's last few percent, which its two sections approach
more slowly than the transistors do. The pictures below were not redrawn and still show the model of commit
1a39d16. The eye was not compared with the transistors at all, since a whole PRBS15 on them is the record that the
model exists to avoid.

![Eye of the model, PRBS15 at tt](eye.png)

![Wake-up of the model at tt](wakeup.png)
