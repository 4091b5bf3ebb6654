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
| tail | Itail nt nr sa out of the anode, Itail nt nr sd from vddh through the dummy |
| feed-forward | tau_f dy/dt + y = sd, and If ns (sd - y) into the anode |
| PMOS source | Isrc ns into the anode |
| anode | the driver's own capacitance Ca; the VCSEL's 850 fF and forward drop stay in the bench |
| reference pin | nb v(iref) / Rref |
| wake-up | each stage x is two equal sections of time constant tau_x; nb follows a, and ns, nt and nr follow nb |

The tail and the source fold their current back smoothly as their own voltage (the anode, or vddh less the anode)
falls below 0.1 V, so that no node is pushed through a rail while the macro wakes or sleeps. Parking is made 100
times faster than waking, since the park switches pull every gate at once; this factor is not fitted.

With data low at release, nr holds the tail off until vrail is up, because the pre-amplifier holds sp and sn low
and neither switch conducts. The anode then carries the source current alone, the one level, as the transistors do.

## Parameters

The bench `model` (`python3 -m ricsel.model_bench`) fits every parameter at the corner that it runs at, from block
simulations through the corner's header and the netlist that signoff hands it, the driver extracted. Nothing is
carried from one run to the next. The bias block's settled currents feed the other block simulations, so a slip in
the bias block reaches the model.

| parameter | symbol | block simulation | how it is read |
|---|---|---|---|
| bias currents (not model parameters) | | ricsel_bias alone, started asleep and released, each output into a resistor at its diode's level | mean of the last 10 ns |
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

The bench takes about 2.5 CPU minutes a corner at tt, 75 s of it in the whole circuit.

Agreement from `signoff sim signoff/ricsel.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out /work/runs/model/final`
(model against the whole circuit with the driver extracted):

| corner | model imod | transistors imod | error | model imean | transistors imean |
|---|---|---|---|---|---|
AGREEMENT

The locked row model_agreement holds the error to 5%, and the row model_modulation holds the model's modulation to
the specification's 2.97 to 3.63 mA. The planted fault tests/faults/bias_modulation_reference_fingers.patch draws the
bias block's modulation reference with the master's eight fingers, halving imod_ref. FAULTRESULT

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
command named in each. Both come from the model and not from the transistors. EYERESULT

![Eye of the model, PRBS15 at tt](eye.png)

![Wake-up of the model at tt](wakeup.png)
