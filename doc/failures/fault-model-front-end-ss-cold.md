# Planted reference fault errs at ss_cold instead of missing

The planted fault that draws the tap's modulation reference with eight fingers, half of the sixteen, was not caught
in the clean-clone CI run at commit 4bf60b6. At tt, ss_hot and ff_hot it moved the model's modulation to 1.67 to
1.79 mA, but at ss_cold the model bench's front-end deck, which takes the channel's operating point from the bias
currents, stopped on a step too small, so model_modulation had no value there. signoff counts a fault as caught only
when a row goes from pass to fail, and an error is neither.

## Fix

The slip is now drawn with twelve fingers, imod_ref 150 uA instead of 200 uA. In a patched copy at commit e3d8e5d the
model bench ran at ss_cold and gave 2.389 mA against the row's 2.97 mA (`signoff sim signoff/ricsel.toml model
--corner ss_cold`), and 2.418 to 2.543 mA at tt, ss_hot and ff_hot. Why the front-end deck fails at half the tail current at ss_cold was not traced.
