# RICSEL

RICSEL is one channel of VCSEL driver for the illuminator of a time-of-flight depth sensor, in IHP SG13G2. It takes
CML data at 3.125 Gb/s on the 1.2 V core and drives a common-cathode VCSEL from 3.3 V with 3.3 mApp of modulation on
a 3.0 mA mean. Between frames a power-down pin puts the whole macro to sleep. The VCSEL is modelled as a 2.2 V
forward drop with 50 ohm in series and 850 fF at the anode. RICSEL4 (circuit/ricsel4.sp) is the four-channel array
of the same channels on one core, with a per-channel enable, one power-down and its own vddh decoupling. A channel
woken or enabled with data low stays dark, since its rail holds the PMOS source until the steering pair can steer.

The architecture follows the published 0.11 um CMOS driver "A 4-channel 3.125-Gb/s/ch common-cathode VCSEL diode
driver array in 0.11-um CMOS" (Hong and Park, translated title). A resistor-loaded CML buffer with 50 ohm
terminations feeds a differential pre-amplifier whose loads are active inductors: hv source followers whose gate
resistors tie to a regulated rail near 2.2 V, above the core supply. A current-steering pair of lv devices under hv
cascodes takes the modulation current either from the VCSEL anode or from a dummy resistor, while a cascoded hv PMOS
source delivers 4.6 mA into the anode. A small cross-coupled pair on the steering inputs widens their settled swing,
and twelve of the source's fingers, coupled to the dummy side, push extra current into the anode at each rising
edge (the original's feed-forward).

```
 inp,inn ──► ricsel_inbuf ──bp,bn──► ricsel_preamp ──sp,sn──► ricsel_driver ──► out (VCSEL anode)
            CML, rppd loads          lv pair, hv active-       lv steering pair, hv cascodes,
            50 ohm to vdda           inductor loads            hv PMOS source, dummy R on vddh
                                         ▲ vrail                   ▲ imod, ibias
 iref, pd ──► ricsel_core ──► ricsel_tap ──currents, pdl, pdh──────┘
                  │ vpark          └─ ricsel_rail ── vrail (half-circuit replica, loop on vddh)
```

## Results

The figures below come from one run of `bash .ci/run` on a clean clone with an empty HOME on 2026-12-21 at commit
315ee22, which exited 0 in 10 minutes 33 seconds on 8 cores and took 60.2 core-minutes of user and system time,
install and build included, against the 25 minutes and 140 core-minutes that CI is held to. On a 2-core machine the
same work would take about 30 minutes by its core-minutes; that was not run. ricsel and ricsel4 end SIGNOFF OPEN, with
every failing row in signoff/pending, and ricsel_driver SIGNOFF PASS. `make array`, whose cases CI leaves out, ran
whole outside CI on the array before its vdda decoupling, and the array note records it. A second clean-clone run at
commit f9ac90a, which changed only documents and the pending list's text, exited 0 with the same verdicts in
11 minutes 24 seconds and 63.9 core-minutes.

The main driver is simulated from its drawn layout, extracted for capacitance only; the input buffer, pre-amplifier,
rail, core, taps and decoupling are schematics with the kit's junction areas and estimated wire loads. "Worst" is the
worst value over the corners tt, ss_cold, ss_hot and ff_hot, and the next column names where it fell. Open rows have
their reasons and attempts in signoff/pending, which CI prints. The datasheet gives minimum, typical and maximum of
each figure.

Rows of the specification (locked):

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| pattern errors, PRBS7, typical | 0 bits | 0 | tt | driver extracted | met |
| pattern errors, PRBS7, every corner | 0 bits | 0 | all | driver extracted | met |
| modulation current | 2.97 to 3.63 mA | 3.168 mA | ss_cold | driver extracted | met |
| mean VCSEL current | 2.7 to 3.3 mA | 2.897 mA | ss_hot | driver extracted | met |
| rise time, 20-80% | at most 140 ps | 105.3 ps | ss_hot | driver extracted | met |
| fall time, 80-20% | at most 140 ps | 78.6 ps | ff_hot | driver extracted | met |
| wake-up from a settled power-down, data high | at most 200 ns | 86.3 ns | ss_hot | driver extracted | met |
| rail start-up, data low | at most 200 ns | 91.4 ns | ss_hot | driver extracted | met |
| power-down current | at most 2 uA | 0.028 uA | ff_hot | driver extracted | met |
| active power | at most 60 mW | 35.3 mW | tt | driver extracted | met |
| rail loop phase margin | at least 45 deg | 68.9 deg | ff_hot | schematic (no driver in the bench) | met |
| modulation sigma over 30 mismatch samples (stretch) | at most 3% | 0.86% | tt | driver extracted | met |
| model agreement on modulation | at most 5% | 0.87% | ff_hot | model against the whole circuit, driver extracted | met |
| driver alone, modulation | 2.97 to 3.63 mA | 3.028 mA | ss_cold | driver extracted | met |

The drawn driver passes the kit's DRC with no error and matches its schematic in LVS. It takes 195.1 um by
100.0 um, 19,512 um2 against the 0.02 mm2 budget (the layout note).

Rows of the project's own, one channel:

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| pattern errors at 800 mVppd | 0 bits | 0 | all | driver extracted | met |
| modulation current at 800 mVppd | 2.97 to 3.63 mA | 3.415 mA | ff_hot | driver extracted | met |
| modulation within 5%, 400 mVppd | 3.135 to 3.465 mA | 3.168 mA | ss_cold | driver extracted | met |
| modulation within 5%, 800 mVppd | 3.135 to 3.465 mA | 3.415 mA | ff_hot | driver extracted | met |
| rise time, edge budget | at most 120 ps | 105.3 ps | ss_hot | driver extracted | met |
| fall time, edge budget | at most 120 ps | 78.6 ps | ff_hot | driver extracted | met |
| duty-cycle distortion, 400 mVppd | within 10 ps | -26.8 ps | ss_hot | driver extracted | open |
| duty-cycle distortion, 800 mVppd | within 10 ps | -27.9 ps | ss_hot | driver extracted | open |
| anode capacitance, VCSEL included | at most 1.70 pF | 1.181 pF | ss_hot | driver extracted | met |
| mean current of each of 30 mismatch samples, each corner | 2.7 to 3.3 mA | 2.855 mA | ss_hot | driver extracted | met |
| supply ripple, movement of the settled levels | at most 100 uA | 97.9 uA | ss_hot | driver extracted | met |
| load impedance rise at the top of the swing | above 0 dB | 0.31 dB | ss_cold | driver extracted | met |
| pre-amplifier load VDS less Vdsat | at least 50 mV | -239 mV | ss_hot | driver extracted | open |
| modulation tail VDS less Vdsat | at least 50 mV | 84 mV | ss_hot | driver extracted | met |
| replica output less pre-amplifier common mode | within 15 mV | 0.003 mV | ff_hot | schematic (no driver in the bench) | met |
| model's own modulation | 2.97 to 3.63 mA | 3.134 mA | ss_cold | model, fitted to the blocks with the driver extracted | met |
| stray charge at release, data low | at most 10 pC | 0.11 pC | ss_hot | driver extracted | met |
| vddh current, vdda absent from the start | at most 2 uA | 0.604 uA | ff_hot | driver extracted | met |
| VCSEL current, vdda absent from the start | at most 1 uA | under 0.001 uA | all | driver extracted | met |
| VCSEL current before vdda is lost, data high | 4.185 to 5.115 mA | 4.399 mA | ss_hot | driver extracted | met |
| vddh current, vdda lost while awake | at most 2 uA | 0.486 uA | ss_hot | driver extracted | met |
| VCSEL current, vdda lost while awake | at most 1 uA | under 0.001 uA | all | driver extracted | met |
| dummy cascode drain to gate once parked without vdda | at most 3.3 V | 3.154 V | ff_hot | driver extracted | met |
| wake-up, pd released 1 us after a 50 ns ramp of both supplies, data high | at most 200 ns | 80.1 ns | ss_hot | driver extracted | met |
| tap outputs, disabled outputs and shared-line steps (five rows) | the tap bench's windows | met | all | schematic (no driver in the bench) | met |

Rows of the project's own, four channels (ricsel4 through the package model; the array bench runs at ss_hot and
ff_hot, the array's power-down at every corner):

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| pattern errors of the four channels | 0 bits | 0 | both | driver extracted | met |
| least modulation of the four channels | at least 3.135 mA | 3.086 mA | ss_hot | driver extracted | open |
| largest modulation of the four channels | at most 3.465 mA | 3.373 mA | ff_hot | driver extracted | met |
| least mean current | at least 2.7 mA | 2.822 mA | ss_hot | driver extracted | met |
| largest mean current | at most 3.3 mA | 3.079 mA | ff_hot | driver extracted | met |
| the array's wake-up from pd, channels 0, 2 and 3 | at most 200 ns | 128.4 ns | ss_hot | driver extracted | met |
| charge of channel 2, data low, after pd's release | at most 10 pC | 2.91 pC | ss_hot | driver extracted | met |
| running channels' level movement while channel 1 wakes | at most 100 uA | 52.2 uA | ss_hot | driver extracted | met |
| channel 1's wake-up from en, data low | at most 200 ns | 74.8 ns | ss_hot | driver extracted | met |
| channel 1's charge above its zero level | at most 10 pC | 0.29 pC | ss_hot | driver extracted | met |
| power-down current of the array | at most 2 uA | 0.105 uA | ff_hot | driver extracted | met |

The array prints its power (127.4 mW at ss_hot, 150.4 mW at ff_hot). The prbs bench also prints the delay from
the input pins to the VCSEL current, 140.3 ps at tt, growing by 12.1 ps from ss_cold to ss_hot, and the off switch's
share of the tail at 400 mVppd, 0.49 to 0.71% at tt, ss_cold and ss_hot and 2.16% at ff_hot, against the 0.5% of the
plan's budget, and the rise exceeds the fall by 21 to 31 ps against its 15 ps. Both stand in signoff/pending, and
so do the modulation at three crossings, three stress cases (the rail's release, an lv switch drain with vdda lost
or at a fast power-up, and the dummy cascode before its park), the power control, which is not built yet, and the
misses of `make array`.

The power-up row comes from `signoff sim signoff/ricsel.toml powerup` at the four corners at commit c779479. The
same bench prints the wake-up of a release 150 ns after the supplies' ramp, 200.4 ns at ss_cold and 273.3 ns at
ss_hot, which is why pd must stay high for 1 us after power-up (the datasheet's section Power-down and wake-up).

`make array` ran whole before the vdda decoupling (the array note). It met the four channels on one pattern (80.1 uA
at most), the array bench's rows at tt and ss_cold except the least modulation at ss_cold (3.046 mA), and the power
at tt (139.2 mW against 140). It missed the crosstalk budget wherever the channels run on different phases: a static
victim moved 138.2 to 214.2 uA over the corners, and the channels beside a disabled one 159.0 to 273.3 uA, against
100 uA. A disabled channel's VCSEL carried spikes of up to 175 uA at the hot corners against 1 uA. With the common
cathode at 0.1 nH instead of the package model's 0.5 nH the victim met 100 uA at every corner, and runs with the
vdda decoupling at commit f080531 met it again and kept the disabled channel dark at the hot corners, so the
datasheet asks the package for at most 0.1 nH. Each miss at 0.5 nH stands in signoff/pending.

Four planted faults are built, and the clean-clone run caught every one: the rail replica's load drawn with two
fingers (by replica_tracking), the modulation reference in the tap drawn with twelve of its sixteen fingers (by the
model's own modulation row), the tap's modulation dump switch gated from the wrong phase (by the tap bench) and a via
left out on the anode in the layout script (by LVS).

## Ports

One channel, ricsel:

| port | direction | domain | function |
|---|---|---|---|
| inp, inn | input | vdda | CML data, 50 ohm to vdda on each pin, 400 to 800 mVppd; inp above inn lights the VCSEL |
| pd | input | vdda | power-down, asserted high; hold it high for at least 1 us after vdda and vddh are both within range |
| iref | input | vdda | 50 uA reference current, sunk by the macro |
| out | output | vddh | VCSEL anode |
| vdda | supply | | 1.14 to 1.26 V |
| vddh | supply | | 3.135 to 3.465 V |
| vss | ground | | also the VCSEL cathode |

Four channels, ricsel4 (SPICE names inp0 to inp3 and so on):

| port | direction | domain | function |
|---|---|---|---|
| inp[k], inn[k] | input | vdda | CML data of channel k, as in one channel |
| en[k] | input | vdda | channel k enabled, asserted high |
| pd | input | vdda | power-down of the whole array, asserted high; hold it high for at least 1 us after vdda and vddh are both within range |
| iref | input | vdda | one 50 uA reference for the array |
| out[k] | output | vddh | anode of VCSEL k; the common cathode goes to vss |
| vdda, vddh, vss | supply | | shared by the four channels |

## Use

Two commands on a fresh machine of this project's kind:

```
make sim      # the prbs bench at the typical corner: its figures, then which rows met and which missed
bash .ci/run  # installs what the tests use, then builds, runs pytest and signoff run on every configuration
```

`make sim CORNER=ss_cold` runs the same bench at another corner. It ends in an error only when the bench could not
run or a row of the specification missed; a missed row of the project's own is named with whether signoff/pending
holds it open. `make test` is the test command that CI runs.
More jobs keep their records in doc/. All but the first stay outside CI:

| command | what it runs | record |
|---|---|---|
| `make layout` | draws the driver into build/layout/ricsel_driver.gds (every build does this) | the layout note |
| `make crossings JOBS=2` | each block's shortest bench at nine crossings of the specification's ranges | the crossings note, doc/crossings |
| `make -j 2 mismatch JOBS=2` | match at 300 fixed-seed samples at ss_hot and at ff_hot | the mismatch note, doc/mismatch |
| `make eye` | the Verilog-A model, fitted at tt, on a whole PRBS15 and on the wake-up bench | the model note, doc/eye.png and doc/wakeup.png |
| `make figures` | `make eye`, the layout's picture and the PRBS7 eye of the whole circuit at tt and ss_hot from the prbs bench | the datasheet, doc/eye_tt.png and doc/eye_ss_hot.png |
| `make states` | the macro released at tt and settled, whose nets become the nodesets that prbs, match and ripple start from | benches/states/ricsel.inc, after a change of the circuit's nets |
| `make -j 3 array JOBS=2` | the array's coherent pattern, static victim and disabled channel at the four sign-off corners, the array bench at tt and ss_cold, and the static victim with the common cathode's inductance at 0.1 and 0.2 nH, as three parts side by side (array-cases, array-bench, array-cathode) | the array note, doc/array |

## Tools

- `signoff` is the project's sign-off and is required. Its last line is the verdict, and only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI
  prints. The test target starts `signoff run` on the three configurations side by side, each on all the machine's
  cores, so that the array's long runs begin at once.
- ngspice, KLayout and OpenVAF with the SG13G2 kit under `$PDK_ROOT` (the machine brings all four), Python 3 with
  NumPy and pytest, patch and make.
- `make eye` and `make figures` also need matplotlib (`python3 -m pip install matplotlib`), which CI does not install.

## Layout of the project

| folder | contents |
|---|---|
| circuit | one SPICE subcircuit a block, the top ricsel that wires one channel and ricsel4 that wires four with their decoupling |
| layout | the klayout.db script that draws ricsel_driver, and the one that renders its picture |
| benches | the ngspice decks that signoff runs, their shared source and load, the array's fixture and package model, and the generated stimulus |
| model | the Verilog-A model of the macro |
| ricsel | Python: the PRBS stimulus generator, the waveform measures and the array's figures, the model's fit-and-compare bench and its pictures |
| signoff | the three configurations (one channel, the four-channel array, and the drawn driver alone), their limits and the pending list |
| crossings | the configuration of the crossings, which CI does not run |
| array | the configuration of the array's cases that CI does not run |
| states | the configuration of `make states`, which CI does not run |
| tests | pytest tests of the Python and of the bench's tail probe, and the planted faults in tests/faults |
| doc | the datasheet, the design review, the layout, crossings, mismatch and model notes, and the notes on design failures |

The tests build most of their waveforms in tests/waveforms.py. The input files that the project writes for them are
in tests/cases (a tanh table with a known fit, and a hand-written two-point file in ngspice's ASCII raw format for the nodeset writer), and nothing
is taken from elsewhere, so there is no tests/fixtures.
