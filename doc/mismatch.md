# Mismatch at 300 samples

The mean VCSEL current is not trimmed, so corner error and mismatch add up in it. CI holds each of 30 fixed-seed
samples at every corner to the specification's 2.7 to 3.3 mA (row mean_current_mismatch). `make -j 2 mismatch
JOBS=2` runs the match bench at 300 fixed-seed samples at ss_hot and at ff_hot, the corners with the lowest and the
most spread mean, outside CI. It copies the figures to doc/mismatch (the printed summary in CORNER.txt and every
sample's value in CORNER.csv).

## The run

One run, on 2026-12-21 at commit a10dee9, `make -j 2 mismatch JOBS=4`, took 61 minutes on 8 cores. It simulated
the driver from its drawn layout, extracted for capacitance only, and the other blocks as schematics with their
estimated wire loads, with the match bench as CI runs it.

| corner | modulation, least to most | modulation sigma / mean | mean, least to most | mean sigma | pattern errors |
|---|---|---|---|---|---|
| ss_hot | 3.084 to 3.225 mA | 0.76% | 2.816 to 2.920 mA | 20.3 uA | 0 in every sample |
| ff_hot | 3.206 to 3.369 mA | 0.91% | 2.890 to 3.018 mA | 24.2 uA | 0 in every sample |

Every one of the 600 samples holds the mean within 2.7 to 3.3 mA and the modulation within 2.97 to 3.63 mA, and
the stretch row's 3% on the modulation sigma is met by a wide margin. If the whole of the mean's sigma came from the
PMOS source chain, that chain's sigma would be 0.44% (ss_hot) and 0.53% (ff_hot) of the 4.6 mA source, inside the
1.0% that the revised mean budget allows it. The lowest sample at ss_hot lies 2.8 sigma below that corner's mean of
2.874 mA, and the highest at ff_hot 2.3 sigma above its mean of 2.963 mA. The lowest modulation, 3.084 mA at ss_hot,
lies under the 3.135 mA of the corner row modulation_within_five_percent, whose 5% budget leaves mismatch out.

An earlier run of the same target, at commit eedcfb3 with the driver of commit ffcb780 on the schematic and the
match bench of that time, gave 2.848 to 3.045 mA at ss_hot and 2.922 to 3.165 mA at ff_hot for the mean.
