# RICSEL datasheet

RICSEL is one channel of VCSEL driver for the illuminator of a time-of-flight depth sensor, in IHP SG13G2. It takes
CML data at 3.125 Gb/s on the 1.2 V core and drives a common-cathode VCSEL from 3.3 V with 3.3 mApp of modulation on
a 3.0 mA mean. A power-down pin puts the whole macro to sleep between frames, where it draws at most 28 nA. Nothing is
trimmed. RICSEL4 is four such channels on one core, with an enable for each channel (the section Four channels).

## Block diagram

```
 inp,inn ──► ricsel_inbuf ──bp,bn──► ricsel_preamp ──sp,sn──► ricsel_driver ──► out (VCSEL anode)
            CML, rppd loads          lv pair, hv active-       lv steering pair, hv cascodes,
            50 ohm to vdda           inductor loads            hv PMOS source, dummy R on vddh
                                         ▲ vrail                   ▲ imod, ibias
 iref, pd ──► ricsel_core ──► ricsel_tap ──currents, pdl, pdh──────┘
                  │ vpark          └─ ricsel_rail ── vrail (half-circuit replica, loop on vddh)
```

The input buffer terminates each pin in 50 ohm to vdda and buffers the data on resistor loads. The pre-amplifier
follows it with hv source-follower loads whose gate resistors tie to vrail, a rail near 2.2 V that a scaled replica of
the pre-amplifier's half circuit regulates from vddh. Those loads behave as active inductors and set the edge rate
into the driver. The driver steers a 3.3 mA tail either out of the anode (a zero) or out of a dummy resistor on vddh (a
one), under hv NMOS cascodes, while a cascoded hv PMOS source delivers 4.6 mA into the anode. A small cross-coupled
pair on the steering inputs widens their settled swing, and twelve of the source's fingers, coupled to the dummy side,
push extra current into the anode at each rising edge. The core mirrors the 50 uA reference into master lines,
runs the power-down logic and shifts it to vddh, and the channel's tap mirrors those lines into the channel's
currents, among them the 200 uA references of the driver, and makes the channel's own power-down signals.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| inp, inn | input | vdda | CML data, 50 ohm to vdda on each pin, 400 to 800 mVppd; inp above inn lights the VCSEL |
| pd | input | vdda | power-down, asserted high; hold it high for at least 1 us after vdda and vddh are both within range |
| iref | input | vdda | 50 uA reference current, sunk by the macro; cut in power-down |
| out | output | vddh | VCSEL anode; the cathode goes to vss |
| vdda | supply | | 1.2 V core |
| vddh | supply | | 3.3 V driver and rail supply |
| vss | ground | | |

## Operating conditions

| quantity | minimum | typical | maximum |
|---|---|---|---|
| vdda | 1.14 V | 1.2 V | 1.26 V |
| vddh | 3.135 V | 3.3 V | 3.465 V |
| temperature | -20 C | 27 C | 85 C |
| input swing at the pins, differential | 400 mVppd | | 800 mVppd |
| input common mode | | vdda | |
| data rate | | 3.125 Gb/s | |
| reference current iref | | 50 uA | |
| VCSEL | 2.2 V forward drop, 50 ohm in series, 850 fF at the anode | | |

## Electrical characteristics

Runs: B is `bash .ci/run` on a clean clone at commit 4bf60b6 (2026-12-21), whose signoff runs of signoff/ricsel.toml
and signoff/ricsel_driver.toml cover the corners tt, ss_cold, ss_hot and ff_hot. Its sequence bench stopped at
ff_hot, so the sequence figures come from run C, `signoff sim signoff/ricsel.toml sequence` at the four corners at
commit e3d8e5d, which integrates that bench by the trapezoidal rule. A is the earlier clean-clone run at commit
a10dee9, kept where B has no figure. D is the clean-clone run at commit 315ee22, on the same one-channel circuit, in
which prbs measures one whole PRBS7 period instead of two and match runs at reltol 1e-3. D reproduced every figure of
B and C in this table to its last digit, or within 0.1 ps, 0.1 mW and 0.001 mA, except the two mismatch rows,
which are D's. E is `signoff sim signoff/ricsel.toml powerup` at the four corners, and at ss_hot with
`--at vdd=1.26`, at commit c779479.
"Extracted" means the whole circuit with the driver simulated from its drawn layout (capacitance only) and the other
blocks as schematics with junction areas and estimated wire loads. Typical is tt; minimum and maximum are taken over
the four corners. The input swing is 400 mVppd at the pins unless a row says otherwise. The pattern benches start
awake and settled; the wake-up bench starts asleep and settled.

| quantity | condition | minimum | typical | maximum | unit | run, netlist |
|---|---|---|---|---|---|---|
| pattern errors | PRBS7, 400 and 800 mVppd | 0 | 0 | 0 | bits | B, extracted |
| modulation current | PRBS7, 400 mVppd | 3.168 | 3.312 | 3.312 | mA | B, extracted |
| modulation current | PRBS7, 800 mVppd | 3.194 | 3.350 | 3.415 | mA | B, extracted |
| mean VCSEL current | PRBS7, 400 mVppd | 2.897 | 2.990 | 2.999 | mA | B, extracted |
| mean VCSEL current | PRBS7, 800 mVppd | 2.886 | 2.978 | 2.989 | mA | B, extracted |
| rise time, 20-80% | PRBS7, after the longest runs | 93.9 | 93.9 | 105.3 | ps | B, extracted |
| fall time, 80-20% | PRBS7, after the longest runs | 66.8 | 68.5 | 78.6 | ps | B, extracted |
| duty-cycle distortion | mean rising less mean falling crossing | -26.8 | -23.0 | -17.8 | ps | B, extracted |
| delay, input pins to VCSEL current | mean of the mid-level crossings | 140.3 | 140.3 | 153.3 | ps | B, extracted |
| active power | vdda and vddh, PRBS7, VCSEL included | 32.3 | 35.3 | 38.1 | mW | B, extracted |
| wake-up | from pd release, data high, to within 5% | 64.4 | 71.4 | 86.3 | ns | B, extracted |
| wake-up after power-up | pd released 1 us after a 50 ns ramp of both supplies, data high, to within 5% | 54.5 | 58.7 | 80.1 | ns | E, extracted |
| rail start-up | from pd release, data low, to within 5% | 70.7 | 76.7 | 91.4 | ns | B, extracted |
| stray charge at release | data low, charge above the zero level | 0.03 | 0.05 | 0.11 | pC | B, extracted |
| power-down current | vdda and vddh, pd high | 0.005 | 0.006 | 0.028 | uA | B, extracted |
| supply ripple | movement of the settled levels, 50 mV on vddh and 30 mV on vdda | 65.5 | 75.4 | 97.9 | uApp | B, extracted |
| anode capacitance | VCSEL's 850 fF included, at 1 GHz | 1.080 | 1.096 | 1.181 | pF | B, extracted |
| rail loop phase margin | | 68.9 | 69.5 | 74.2 | deg | B, schematic |
| vrail | | 2.20 | 2.21 | 2.28 | V | B, schematic |
| pre-amplifier bandwidth | loaded by the driver | 3.57 | 4.48 | 4.61 | GHz | B, extracted |
| modulation sigma over mismatch | 30 fixed-seed samples at each corner | 0.71 | 0.86 | 0.96 | % | D, extracted |
| mean current over mismatch | 30 fixed-seed samples at each corner | 2.855 | | 3.010 | mA | D, extracted |
| driver alone, modulation | sp and sn from a source at the balanced level | 3.028 | 3.221 | 3.352 | mA | A, extracted |
| vddh current, vdda absent | from the start, and after vdda was lost awake | 0.245 | 0.421 to 0.423 | 0.604 | uA | C, extracted |
| VCSEL current, vdda absent | as above | | | 0.001 | uA | C, extracted |
| model against transistors | modulation, match pattern | 0.24 | 0.24 | 0.87 | % | B, model and extracted |
| model's modulation | match pattern | 3.134 | 3.289 | 3.289 | mA | B, model |
| driver area | | | 19,512 | | um2 | B, layout |

Every row of the specification is met at every corner, with the model's agreement included. The macro's whole
record at each corner is in the README's results, and nine crossings of the specification's ranges are in the
crossings note (run on an earlier circuit).

The delay from the input pins to the light sets the depth offset of a time-of-flight sensor, and its drift with
temperature reads as depth. Over the same process and supplies (ss, vdda 1.14 V, vddh 3.135 V), from -20 C to 85 C
the delay grows from 141.3 to 153.3 ps at 400 mVppd (12.1 ps, 1.8 mm of light's round trip) and from 141.5 to
151.7 ps at 800 mVppd (10.2 ps), in run B. At tt it is 140.3 ps and at ff_hot 143.5 ps.

![PRBS7 eye of the whole circuit, driver extracted, tt](eye_tt.png)

![PRBS7 eye of the whole circuit, driver extracted, ss_hot](eye_ss_hot.png)

## Power-down and wake-up

pd is asserted high and comes from a driver that swings to vdda. While it is high, every tail is cut by an hv
footer, the lv mirror gates park to vss, the PMOS source's gate parks to vddh, vrail parks to vss, and vcn and vcp
park to vpark, which the core holds at vdda while vdda is present. The reference pin is cut, so the 50 uA source only needs compliance to sit at vdda. The macro then draws
at most 0.028 uA from both supplies together at ff_hot.

At release the bias tree starts first and the driver's mirror gates follow it. The rail holds the PMOS source's gate
at vddh until its replica output has passed half of vdda, and keeps the driver parked on a copy of vcn for about
14 ns around the source's release, so the steering pair can steer before the source lights the VCSEL. With data held
high the current settles within 5% of its final value in 86.3 ns at the slowest corner (ss_hot). With data held low
the VCSEL stays dark: the charge above the final zero level is 0.03 to 0.11 pC over the corners, and the current
settles at the zero level within 91.4 ns (run B). A channel of the array enabled with data low behaves the same way
(below). At assertion the PMOS source parks on pdh, and pdl, which cuts the modulation tail, is taken from pdh, so
the source parks first and the VCSEL does not rise above the one level while the macro falls asleep.

These wake-up figures hold from a settled power-down, so pd must stay high for at least 1 us after vdda and vddh are
both within range. vcp, the PMOS cascode gate, is decoupled to vddh by 6 pF, so a supply ramp lifts it toward vddh,
and its park switch is weak so that the source gate parks first. One microsecond after vdda and vddh ramped together
from 0 V in 50 ns with pd high, vcp is within 23 mV of vpark at every corner, and a release then wakes the macro with
data high in 54.5 to 80.1 ns (run E). A release 150 ns after the same ramp leaves vcp to come down to its working
level on its 50 uA branch. The current overshoots its final value by 13% at ss_cold and 11% at ss_hot before it
settles, and the wake-up takes 200.4 ns at ss_cold and 273.3 ns at ss_hot, past the specification's 200 ns (75.8 ns
at tt and 59.8 ns at ff_hot). At ss_hot with vdda at 1.26 V and vddh at 3.135 V, the release after the hold wakes in
76.2 ns and the early one in 289.9 ns. Each channel of the array parks its own vcp through the same switch; no array
bench ramps the supplies.

With vddh present and vdda absent the level shifter falls into power-down, whether vdda never came or was lost while
awake. vpark then comes from a ladder on vddh at 0.55 to 0.69 V, so the dummy cascode holds at most 3.15 V from
drain to gate once parked (ff_hot, vdda lost), and vddh draws at most 0.60 uA while the VCSEL carries under a
nanoampere (bench sequence, run C). In the 1.2 to 2.5 us between the loss of vdda and the park, the dummy cascode
reaches 3.46 V at ff_hot, and with vdda lost the dummy side's lv switch drain stays at up to 1.65 V. A fast
power-up of both supplies with pd high also takes that drain past 1.5 V at ss_cold, to 1.64 V from drain to source
after the 50 ns ramp of run E. Both stand below, unmet.

## Input range and reference

The input is CML at vdda common mode, 50 ohm to vdda on each pin. The rows hold from 400 to 800 mVppd at the pins,
which a 50 ohm source swinging 200 to 400 mV each way open circuit delivers. Below 400 mVppd the steering pair no
longer switches the whole tail and the modulation falls. iref is 50 uA sunk by the macro from vdda; the modulation
and the source current are ratios of it, so its error moves both one to one.

## Four channels (RICSEL4)

ricsel4 holds four channels on one core: one reference, one power-down and one set of supply pins. Each channel keeps
its own input buffer, pre-amplifier, rail and driver, and its own tap, which mirrors the core's master lines into the
channel's currents. A tap's mirrors conduct whenever pd is low and are steered by en, at their cascodes' drains,
between the channel and a dump at the channel diode's level, so enabling or disabling a channel switches nothing on
a line that the channels share. ricsel is the same core with one tap and one channel.

| port | direction | domain | function |
|---|---|---|---|
| inp[k], inn[k] | input | vdda | CML data of channel k, as in one channel |
| en[k] | input | vdda | channel k enabled, asserted high |
| pd | input | vdda | power-down of the whole array, asserted high; hold it high for at least 1 us after vdda and vddh are both within range |
| iref | input | vdda | one 50 uA reference for the array |
| out[k] | output | vddh | anode of VCSEL k; the common cathode goes to vss |
| vdda, vddh, vss | supply | | shared by the four channels |

A channel is awake while pd is low and its en is high. A disabled channel is parked exactly as in power-down, and the
core stays awake while pd is low, even with every en low. Enabling a channel is a wake-up of that channel alone: its
rail holds its source until the rail is up, so a channel enabled with data low stays dark. pd puts the whole array
to sleep, and with vdda absent every channel falls into power-down.

The array carries its own vddh-to-vss decoupling, ricsel_decap: nine MIM capacitors of 75 um by 75 um, each behind
23 ohm of rsil, 75.9 pF behind 2.57 ohm at typical (at least 68.3 pF at the low corner), 0.051 mm2. It is sized for
the 17.5 mA step of four channels at the top code of the power control to come, and its resistance damps the
resonance with the package's bond wires. vdda has damped decoupling of its own, ricsel_vdda_decap: four MIM
capacitors of 60 um by 60 um, each behind 19 ohm of rsil, 21.6 pF behind 4.8 ohm, 0.0144 mm2. The array's benches
feed it through a package model (benches/package.inc): vddh and vss through two bond wires each, 0.5 nH and 0.2 ohm a
wire, vdda through one, and the VCSELs' common cathode to the bench's ground through 0.5 nH and 0.2 ohm.

The package must bring the common cathode to the driver's ground through at most 0.1 nH. With the cathode's 0.5 nH
of the package model, a channel held high or low moves 138.2 to 214.2 uA peak to peak over the corners while the
other three run their own patterns, against the 100 uA that the crosstalk budget allows. `make array` swept the
cathode's inductance on the static victim: at 0.1 nH it moved 60.8 to 80.9 uA over the four corners, and at 0.2 nH
it missed at ss_cold (102.8 uA) and met elsewhere (the array note, run before the vdda decoupling, driver
extracted). With the vdda decoupling and 0.1 nH (commit f080531) it moved 58.4 to 81.1 uA, and a disabled
channel, which lights in spikes at 0.5 nH, carried at most 0.27 uA at the hot corners while the others' levels moved
at most 89.0 uA.

| quantity | condition | ss_hot | ff_hot | limit | run, netlist |
|---|---|---|---|---|---|
| pattern errors | four channels on PRBS7 phases 32 bits apart, 64 bits | 0 | 0 | 0 bits | D, extracted |
| modulation, least and largest channel | as above | 3.086 to 3.195 mA | 3.254 to 3.373 mA | 3.135 to 3.465 mA | D, extracted |
| mean current, least and largest channel | as above | 2.822 to 2.981 mA | 2.926 to 3.078 mA | 2.7 to 3.3 mA | D, extracted |
| wake-up from pd | channels 0 and 3 holding a one, channel 2 a zero, to within 5% of their levels | 128.4 ns | 78.9 ns | at most 200 ns | D, extracted |
| charge above the zero level after pd's release | channel 2, data low | 2.91 pC | 0.07 pC | at most 10 pC | D, extracted |
| running channels' level movement while channel 1 wakes | channels 0 and 3 holding a one, channel 2 a zero | 52.2 uA | 38.1 uA | at most 100 uA | D, extracted |
| channel 1's wake-up from en, data low | to within 5% of its zero level | 74.8 ns | 61.5 ns | at most 200 ns | D, extracted |
| channel 1's charge above its zero level after en | data low | 0.29 pC | 0.10 pC | at most 10 pC | D, extracted |
| power, four channels | PRBS7 | 127.4 mW | 150.4 mW | | D, extracted |
| power-down current, whole array | pd high, every en high | 0.022 uA | 0.105 uA | at most 2 uA | D, extracted |

Run D is the clean-clone CI run at commit 315ee22. The power-down current of the array is 0.017 uA at ss_cold and
0.023 uA at tt. `make array` (the array note, before the vdda decoupling) gave the array bench at tt and ss_cold
every bit right, a wake-up from pd of 88.3 and 102.4 ns, modulation 3.221 to 3.442 mA and 3.046 to 3.264 mA, and
139.2 mW at tt against the plan's 140 mW. The four channels on one pattern moved their settled levels 80.1 uA at most
(ss_hot). Where the channels run on different phases, the package model's 0.5 nH on the common cathode moves a static
victim 138.2 to 214.2 uA and the channels beside a disabled one 159.0 to 273.3 uA, and at ss_hot and ff_hot a disabled
channel's VCSEL carries spikes of up to 175 uA while the others switch. The least modulation misses the project's 5%
window (3.135 mA) at ss_hot and ss_cold while staying inside the specification's 10%.

## Changes from the original

RICSEL follows the published 0.11 um CMOS driver "A 4-channel 3.125-Gb/s/ch common-cathode VCSEL diode driver array
in 0.11-um CMOS" (Hong and Park, translated title), with four changes.

| change | why |
|---|---|
| Common-cathode load fed from one source on 3.3 V | The original fed its common-cathode VCSEL from a PMOS bias source and an NMOS-steered modulation source. Here one cascoded hv PMOS source on vddh gives the whole one level, 4.6 mA, since the anode peaks at 2.43 V, above the 1.2 V core, and needs 0.70 V of headroom under the lowest vddh. |
| Shunt steering under hv cascodes | The PMOS source is constant, and the steering pair takes the modulation out of the anode for a zero or out of the dummy for a one, so no switch sits in the source's path at 3.3 V. The cascodes keep vddh and the anode off the lv switches, and the dummy near 50 ohm swings like the anode so both cascodes kick their shared gate alike. |
| Thick-oxide active-inductor loads on a raised rail | The technique of the original. Its gate resistors tie to vrail near 2.2 V, above thin oxide's rating, so the loads are hv devices, and a scaled replica of the pre-amplifier's half circuit regulates vrail from vddh over corners. |
| No equalizer | The original's equalizer widened the bandwidth of its input buffer. The benches feed the pins through 50 ohm with 30 ps edges and no lossy line, and the pre-amplifier's peaking alone meets the edge rows, so the input buffer is a plain resistor-loaded pair. A lossy line ahead of the pins needs its own equalization. |

## Unmet figures

These figures stand open in signoff/pending, each with its best figure and the attempts made.

| figure | target | best and worst | reason |
|---|---|---|---|
| duty-cycle distortion | within 10 ps | -17.8 ps (ff_hot) to -27.9 ps (ss_hot, 800 mVppd) | the tail node dips at each crossing and its capacitance starves both switches there; three attempts moved it by at most 4 ps |
| rise to fall gap | within 15 ps | 21.5 to 30.6 ps | as duty-cycle distortion, while rise and fall each stay within 120 ps |
| pre-amplifier load headroom | at least 50 mV | -154 to -239 mV | the hv loads run in triode at the top of the swing, as in the original; what they must keep, a rising impedance, is held (0.31 dB at least) |
| off switch share | at most 0.5% of the tail | 0.50 to 2.18% (ff_hot) | the smallest sp/sn swing at ff_hot; modulation still meets 5% at every corner |
| tail flatness | within 3% over its drain range | about 5.5% per 100 mV | the lv tail; an hv tail held 2.6% but does not fit the driver's area as drawn |
| modulation within 5% at the crossings | 3.135 to 3.465 mA | 3.073 to 3.545 mA | the tail's slope and the off switch at three passives crossings, inside the specification's 10% |
| rail release stress | hv device at most vddh | 3.513 V, 48 mV over vddh for about 1 ns at ff_hot | the pre-amplifier outputs pull vrail below vss about 20 ns after release |
| lv switch drain with vdda lost or at a fast power-up | at most 1.5 V | up to 1.65 V (ss_cold) | the dummy-side switch drain is left charged when vdda falls while awake, and a 50 ns ramp of both supplies with pd high couples into it at ss_cold (1.64 V) |
| array modulation within 5% | 3.135 to 3.465 mA | 3.046 mA (ss_cold, make array) and 3.086 mA (ss_hot, D) | the one channel's spread over corners and swings, and the others' edges through the package; three attempts recorded |
| static victim, package model's 0.5 nH | 100 uA pp | 138.2 to 214.2 uA | the common cathode's ring, which the supply wires prolong; met at 0.1 nH |
| running channels beside a disabled one | 100 uA pp | 159.0 to 273.3 uA | as the static victim; 89.0 uA at 0.1 nH at ss_hot |
| disabled channel's VCSEL | at most 1 uA | 175 uA spikes (ss_hot), under 1 nA at tt and ss_cold | the parked anode floats near the VCSEL's knee at 85 C and the cathode's ring forward-biases it; met at 0.1 nH |
| dummy cascode before the park, vdda lost | at most 3.3 V | 3.46 V (ff_hot, about 1 us) | vcn falls with vdda before the ladder takes over |
| power control | built | not built | the monitor-photodiode loop of the plan is the next work |

## Layout

The driver is drawn by layout/ricsel_driver.py with the kit's PCells and extracted for capacitance only. It takes 195.1 um by 100.0 um, 19,512 um2 against the 0.02 mm2 budget, passes the kit's DRC with no error and matches its schematic in LVS (run A).

![ricsel_driver, capacitor plates hidden](layout.png)

## Model

The Verilog-A model (model/ricsel.va, the model note) holds the input stage and pre-amplifier as limiting gains with
their poles, the steering pair as a tanh of sp less sn, the PMOS source, the feed-forward and the anode, and the
wake-up as the settling of the bias, the mirrors and the rail. Every parameter is fitted at the corner from block
simulations, and its modulation agrees with the transistors within 0.87% (run B). It runs a whole PRBS15 eye and
the wake-up, which the transistors cannot run in CI time.

![Eye of the model, PRBS15 at tt](eye.png)

![Wake-up of the model at tt, data high and data low](wakeup.png)

The model's two pictures and the layout's are made by `make figures` (ricsel/eye.py for the model's eye and wake-up,
layout/render.py for the layout), at commit 4c5b55d for the model's, which `make figures` redrew with the source
hold. The same target draws the transistor eyes of the section Electrical characteristics (ricsel/circuit_eye.py)
from the prbs bench at tt and ss_hot. The model leaves out the rise-to-fall asymmetry, the duty-cycle distortion,
supply ripple, noise and mismatch, so its eye is more symmetric than the transistors', and the transistors' figures
above are the ones that count.
