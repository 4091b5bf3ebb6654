# Array: a disabled channel's VCSEL lit by the cathode's ring

The disabled-channel case of `make array` (array-cases at commit 5de8fc8, driver extracted, package with 0.5 nH on
the common cathode) holds channel 1 disabled with its data running while the other three run their own PRBS7 phases.
Its VCSEL must carry at most 1 uA. At tt and ss_cold it carried under 1 nA. At the hot corners it carried spikes:

| corner | largest current | mean over the measured period | share of the time above 10 uA | mean before the patterns |
|---|---|---|---|---|
| ss_hot | 175.0 uA | 0.33 uA | 0.55% | 0.2 nA |
| ff_hot | 144.3 uA | 0.27 uA | 0.63% | 0.7 nA |

The figures were read from the case's waveform (build/array/cases, array_wave.txt) after the run.

## Cause

Before the patterns begin the channel is dark at every corner, so the park itself holds. The spikes come only while
the others switch, and only where leakage is high. A disabled channel's anode is held by nothing but its parked source
and cascode, so at 85 C their leakage lifts it toward the VCSEL's 2.2 V knee, where the junction carries the leakage
back, while at tt and ss_cold the anode stays far below it. The common cathode rings about 200 mV pp at 5 GHz while
the others switch (the array note, section What sets the time step), and each dip of the cathode forward-biases the
parked junction through its 50 ohm. We did not save the anode's voltage, so its level at the hot corners is inferred
from the currents, not read.

## Fix

The package's common cathode of at most 0.1 nH, which the static victim asks for, shrinks the ring enough: with it
the case gave at most 0.25 uA at ss_hot and 0.27 uA at ff_hot (`signoff sim array/ricsel_array.toml array_disabled
--corner ss_hot,ff_hot --at cathode_inductance=0.1n`, commit f080531). The datasheet states that requirement. The
row keeps the package model's 0.5 nH and stands in signoff/pending, since nothing on the die mends it yet. The lever
there is to hold a disabled anode down while parked, without loading the anode's edges when awake.
