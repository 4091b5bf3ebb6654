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

All figures come from one run of `signoff run signoff/ricsel.toml` (the sign-off step of `make test`) on
2026-12-20, on the schematic netlists committed with this table. The schematics carry the kit's junction areas and
estimated wire loads, and no block is drawn or extracted yet. "Worst" is the worst value over the corners tt,
ss_cold, ss_hot and ff_hot, and the next column names where it fell. The model row and the saturation of the
pre-amplifier loads are open, with their reasons in signoff/pending.

| row | limit | worst | where | status |
|---|---|---|---|---|
| pattern errors, PRBS7, typical | 0 bits | 0 | tt | met |
| pattern errors, PRBS7, every corner | 0 bits | 0 | all | met |
| modulation current | 2.97 to 3.63 mA | 3.154 mA | ss_hot | met |
| mean VCSEL current | 2.7 to 3.3 mA | 2.953 mA | ff_hot | met |
| rise time, 20-80% | at most 140 ps | 122.2 ps | ss_hot | met |
| fall time, 80-20% | at most 140 ps | 84.0 ps | ff_hot | met |
| wake-up, data high | at most 200 ns | 44.0 ns | ff_hot | met |
| rail start-up, data low | at most 200 ns | 57.7 ns | ff_hot | met |
| power-down current | at most 2 uA | 0.022 uA | ff_hot | met |
| active power | at most 60 mW | 33.9 mW | tt | met |
| rail loop phase margin | at least 45 deg | 69.2 deg | ff_hot | met |
| modulation sigma over 30 mismatch samples (stretch) | at most 3% | 0.80% | tt | met |
| model agreement | at most 5% | not built | | open |
| pattern errors at 800 mVppd | 0 bits | 0 | all | met |
| modulation current at 800 mVppd | 2.97 to 3.63 mA | 3.463 mA | ff_hot | met |
| mean current of each of 30 mismatch samples, each corner | 2.7 to 3.3 mA | 2.835 mA | ff_hot | met |
| pre-amplifier load VDS less Vdsat | at least 50 mV | -244 mV | ss_hot | open |
| modulation tail VDS less Vdsat | at least 50 mV | 111 mV | ss_hot | met |
| replica output less pre-amplifier common mode | within 15 mV | 0.003 mV | ff_hot | met |
| anode capacitance, VCSEL included (stretch) | at most 1.75 pF | 1.234 pF | ss_hot | met |

The prbs bench also prints the balanced sp/sn level (863 mV at ss_hot to 954 mV at ff_hot, since the rail's
target follows vdda) and the sp/sn swing, which is 491 mVppd at ff_hot and 611 to 704 mVppd elsewhere.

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
