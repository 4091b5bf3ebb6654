# Sequence bench stops on a step too small

In the clean-clone CI run at commit 4bf60b6 the sequence bench stopped at ff_hot, 0.12 us after the end of the vddh
ramp in its vdda-absent case, with "Timestep too small" at the core's park ladder (xabsent.xcore.parkfoot). The same
deck had run at ff_hot before the core and tap split, when the bias block alone took the absent signal.

## Cause

Not traced to one device. The step fails where the absent latch settles and the park ladder turns on, now that
every tap's en level shifter also takes the absent signal. 5 fF more on parkfoot moved the failure by 2 ns, a
smoother vddh ramp moved it to the ladder's bleed node, and without the taps' 10 fF on absent it moved to the
vdda-lost case. A largest step of 2 ns instead of 10 ns ran at ff_hot but then stopped at tt as vdda fell. reltol
1e-3 ran at ff_hot and stopped at the other three corners.

## Fix

The bench integrates by the trapezoidal rule (`.option method=trap` in the deck), with its 10 ns largest step. At
commit e3d8e5d it ran at the four corners (`signoff sim signoff/ricsel.toml sequence --corner
tt,ss_cold,ss_hot,ff_hot`, driver extracted) and met its six rows. At ff_hot its figures agree within 3% with the
gear runs that finished (reltol 1e-3, and a 2 ns step).
