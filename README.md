# RICSEL

RICSEL is one channel of VCSEL driver for the illuminator of a time-of-flight depth sensor, in IHP SG13G2. It takes
CML data at 3.125 Gb/s on the 1.2 V core and drives a common-cathode VCSEL from 3.3 V with 3.3 mApp of modulation on
a 3.0 mA mean. Between frames a power-down pin puts the whole macro to sleep. The VCSEL is modelled as a 2.2 V
forward drop with 50 ohm in series and 850 fF at the anode.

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
 iref, pd ──► ricsel_bias ──tail currents, pdl/pdlb, pdh/pdhb──────┘
                  └─ ricsel_rail ── vrail (half-circuit replica, loop on vddh)
```

## Results

RESULTS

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

`make sim CORNER=ss_cold` runs the same bench at another corner. `make test` is the test command that CI runs. Three
longer jobs stay outside CI and keep their results in doc/:

| command | what it runs | record |
|---|---|---|
| `make layout` | draws the driver into build/layout/ricsel_driver.gds (every build does this) | the layout note |
| `make crossings JOBS=2` | each block's shortest bench at nine crossings of the specification's ranges | the crossings note, doc/crossings |
| `make -j 2 mismatch JOBS=2` | match at 300 fixed-seed samples at ss_hot and at ff_hot | the mismatch note, doc/mismatch |

## Tools

- `signoff` is the project's sign-off and is required. Its last line is the verdict, and only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI
  prints.
- ngspice and KLayout with the SG13G2 kit under `$PDK_ROOT` (the machine brings all three), Python 3 with NumPy and
  pytest, patch and make.

## Layout of the project

| folder | contents |
|---|---|
| circuit | one SPICE subcircuit a block, and the top ricsel that wires them |
| layout | the klayout.db script that draws ricsel_driver, and the one that renders its picture |
| benches | the ngspice decks that signoff runs, their shared source and load, and the generated stimulus |
| ricsel | Python: the PRBS stimulus generator and the waveform measures |
| signoff | the two configurations (the whole macro, and the drawn driver alone), their locked limits and the pending list |
| crossings | the configuration of the crossings, which CI does not run |
| tests | pytest tests of the Python and of the bench's tail probe, whose waveforms tests/waveforms.py makes, and the planted faults in tests/faults |
| doc | the design review, the layout, crossings and mismatch notes, and the notes on design failures |
