# Hold switch gate kicked below vss at release

With compareout and holdgate parked to vss by switches on pdh, holdgate fell to -0.11 V at ff_hot about 1 ns after
release and stayed near -0.1 V for 3 ns, so the hold switch saw 3.57 V from gate to source, over vddh. Slowing the
parks' gates cut that first dip, but the waking comparator still pulled holdgate to -0.05 V about 20 ns after
release, when the rail's bias arrives and the second stage's load gate falls by a threshold before it conducts.

Cause: holdgate floats between the release and the comparator's first decision, so every kick stays on it.

Fix: compareout parks to vdda, so xholddown holds holdgate at vss from the release until the comparator takes over,
and both parks turn off through a 4 ns RC. holdgate now stays within 1 mV of vss after release at ff_hot and
ss_cold, from a scratch copy of the wakeup bench that saved holdgate, at the circuit of commit 7d59e52.

Since commit 8afca23 the hold switch is driven by a buffer after the release delay, and holdgate only drives that delay.
