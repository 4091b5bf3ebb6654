# RICSEL

RICSEL is one channel of VCSEL driver for the illuminator of a time-of-flight depth sensor, in IHP SG13G2. It takes
CML data at 3.125 Gb/s on the 1.2 V core and drives a common-cathode VCSEL from 3.3 V with 3.3 mApp of modulation on
a 3.0 mA mean. Between frames a power-down pin puts the whole macro to sleep. The VCSEL is modelled as a 2.2 V
forward drop with 50 ohm in series and 850 fF at the anode.

The architecture follows the published 0.11 um CMOS driver "A 4-channel 3.125-Gb/s/ch common-cathode VCSEL diode
driver array in 0.11-um CMOS" (Hong and Park, translated title). A resistor-loaded CML buffer with 50 ohm
terminations feeds a differential pre-amplifier whose loads are active inductors: hv source followers whose gate
resistors tie to a regulated rail near 1.8 V, above the core supply. A current-steering pair of lv devices under hv
cascodes takes the modulation current either from the VCSEL anode or from a dummy resistor, while a cascoded hv PMOS
source delivers 4.65 mA into the anode.

```
 inp,inn ──► ricsel_inbuf ──bp,bn──► ricsel_preamp ──sp,sn──► ricsel_driver ──► out (VCSEL anode)
            CML, rppd loads          lv pair, hv active-       lv steering pair, hv cascodes,
            50 ohm to vdda           inductor loads            hv PMOS source, dummy R on vddh
                                         ▲ vrail                   ▲ imod, ibias
 iref, pd ──► ricsel_bias ──tail currents, pdl/pdlb, pdh/pdhb──────┘
                  └─ ricsel_rail ── vrail (half-circuit replica, loop on vddh)
```

## Results

RESULTS_TABLE

## Ports

| port | direction | domain | function |
|---|---|---|---|
| inp, inn | input | vdda | CML data, 50 ohm to vdda on each pin, 400 to 800 mVppd; inp above inn lights the VCSEL |
| pd | input | vdda | power-down, asserted high |
| iref | input | vdda | 50 uA reference current, sunk by the macro |
| out | output | vddh | VCSEL anode |
| vdda | supply | | 1.14 to 1.26 V |
| vddh | supply | | 3.135 to 3.465 V |
| vss | ground | | also the VCSEL cathode |

## Use

Two commands on a fresh machine of this project's kind:

```
make sim      # the prbs bench at the typical corner, printing its figures
bash .ci/run  # installs what the tests use, then builds, runs pytest and signoff run on every configuration
```

`make sim CORNER=ss_cold` runs the same bench at another corner. `make test` is the test command that CI runs.

## Tools

- `signoff` is the project's sign-off and is required. Its last line is the verdict, and only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI
  prints.
- ngspice with the SG13G2 kit under `$PDK_ROOT` (the machine brings both), Python 3 with NumPy and pytest, and make.

## Layout of the project

| folder | contents |
|---|---|
| circuit | one SPICE subcircuit a block, and the top ricsel that wires them |
| benches | the ngspice decks that signoff runs, their shared source and load, and the generated stimulus |
| ricsel | Python: the PRBS stimulus generator and the waveform measures |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests of the Python, with their inputs in tests/cases |
| doc | the plan review and the notes on design failures |
