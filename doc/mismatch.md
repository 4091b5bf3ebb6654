# Mismatch at 300 samples

The mean VCSEL current is not trimmed, so corner error and mismatch add up in it. CI holds each of 30 fixed-seed
samples at every corner to the specification's 2.7 to 3.3 mA (row mean_current_mismatch). `make -j 2 mismatch
JOBS=2` runs the match bench at 300 fixed-seed samples at ss_hot and at ff_hot, the corners with the lowest and the
most spread mean, outside CI. It copies the figures to doc/mismatch (the printed summary in CORNER.txt and every
sample's value in CORNER.csv).

## The run

One run, on 2026-12-21, at commit eedcfb3, took about two hours on 4 cores of a shared machine. It simulated every
block as a schematic with its estimated wire loads, with the driver of commit ffcb780, and the match bench as it
stood then (data after 200 ns, 50 ps steps). The final driver has since gained two tail fingers, lost one source
finger and had its feed-forward bias decoupled to vddh, and the bench now waits 120 ns and steps 100 ps, so the
means below sit about 0.06 mA above the final circuit's (2.957 against 2.897 mA nominal at ss_hot). The run has not been repeated on the final circuit or with
the driver extracted.

| corner | modulation, least to most | modulation sigma / mean | mean, least to most | mean sigma | pattern errors |
|---|---|---|---|---|---|
| ss_hot | 3.134 to 3.282 mA | 0.82% | 2.848 to 3.045 mA | 32.6 uA | 0 in every sample |
| ff_hot | 3.236 to 3.402 mA | 0.94% | 2.922 to 3.165 mA | 37.9 uA | 0 in every sample |

Every one of the 600 samples holds the mean within 2.7 to 3.3 mA and the modulation within 2.97 to 3.63 mA, and
the stretch row's 3% on the modulation sigma is met by a wide margin. If the whole of the mean's sigma came from the
PMOS source chain, that chain's sigma would be 0.70% (ss_hot) and 0.81% (ff_hot) of the 4.65 mA source, inside the 1.0%
that the revised mean budget allows it. The lowest sample at ss_hot lies 3.3 sigma below that corner's mean of
2.957 mA, and the highest at ff_hot 2.9 sigma above its mean of 3.054 mA.

In the CI run of 2026-12-21 on the final circuit with the driver extracted, the 30 samples at each corner gave
2.830 to 3.018 mA.
